# Tests of the flow report

import json

import pytest

from fractia import flow_report

CASES = "tests/cases/flow_report"


def test_worst_of_both_corners():
    figures = flow_report.report(f"{CASES}/met")
    assert figures["route_violations"] == 3
    assert figures["setup_slack_ns"] == pytest.approx(78.2887)
    assert figures["hold_slack_ns"] == pytest.approx(-0.0125)


def test_worst_in_either_order(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"detailedroute__route__drc_errors": 0}))
    (tmp_path / "timing_slow.log").write_text("corner slow setup_slack_ns 5.0\ncorner slow hold_slack_ns 0.3\n")
    (tmp_path / "timing_fast.log").write_text("corner fast setup_slack_ns 7.0\ncorner fast hold_slack_ns 0.1\n")
    first = flow_report.report(tmp_path)
    (tmp_path / "timing_slow.log").write_text("corner slow setup_slack_ns 7.0\ncorner slow hold_slack_ns 0.1\n")
    (tmp_path / "timing_fast.log").write_text("corner fast setup_slack_ns 5.0\ncorner fast hold_slack_ns 0.3\n")
    second = flow_report.report(tmp_path)
    assert first["setup_slack_ns"] == second["setup_slack_ns"] == 5.0
    assert first["hold_slack_ns"] == second["hold_slack_ns"] == 0.1


def test_garbled_slack_line_fails():
    with pytest.raises(ValueError, match="hold slack"):
        flow_report.report(f"{CASES}/garbled")


def test_missing_log_fails(tmp_path, capsys):
    assert flow_report.main([str(tmp_path)]) == 1
    assert "5_2_route.json" in capsys.readouterr().err


def test_route_metric_missing_fails(tmp_path):
    (tmp_path / "5_2_route.json").write_text(json.dumps({"other": 1}))
    with pytest.raises(ValueError, match="drc_errors"):
        flow_report.route_violations(tmp_path / "5_2_route.json")
