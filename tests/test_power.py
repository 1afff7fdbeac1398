# Tests of the active power bench

from pathlib import Path

import pytest

from fractia import power

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).resolve().parent / "cases" / "power"
MACRO_LOG = "row_us = 4.840000e+01\nmacro_vdda_uw = 6.166500e+01\nmacro_vddd_uw = 5.700000e-02\n"


def report():
    return (CASES / "report_row.txt").read_text()


def test_report_total_in_microwatts():
    print("power: Total row of an OpenSTA report in watts")
    rows = power.parse_power_report(report())
    assert rows["Total"][3] * 1e6 == pytest.approx(25.07333, rel=1e-6)
    assert rows["Sequential"][0] == pytest.approx(1.912715e-05, rel=1e-6)
    assert rows["Clock"][1] == pytest.approx(3.468275e-06, rel=1e-6)


def test_report_in_milliwatts_is_scaled():
    rows = power.parse_power_report(report().replace("(Watts)", "(mW)"))
    assert rows["Total"][3] == pytest.approx(2.507333e-08, rel=1e-6)


def test_report_in_unknown_unit_fails():
    with pytest.raises(power.SimulationError, match="unknown unit"):
        power.parse_power_report(report().replace("(Watts)", "(furlongs)"))


def test_missing_report_fails():
    with pytest.raises(power.SimulationError, match="no report_power table"):
        power.parse_power_report("Annotated 1145 pin activities.\n")


def test_report_without_total_fails():
    text = "\n".join(line for line in report().splitlines() if not line.startswith("Total"))
    with pytest.raises(power.SimulationError, match="no Total row"):
        power.parse_power_report(text)


def test_doubled_total_fails():
    print("power: a Total twice its parts")
    with pytest.raises(power.SimulationError, match="does not add up"):
        power.parse_power_report(report().replace("2.507333e-05 100.0%", "5.014666e-05 100.0%"))


def test_group_lost_from_report_fails():
    text = "\n".join(line for line in report().splitlines() if not line.startswith("Clock"))
    with pytest.raises(power.SimulationError, match="groups do not add up"):
        power.parse_power_report(text)


def test_script_figures():
    assert power.script_figure(report(), "output_load_pf") == [pytest.approx(0.003266)]
    density, duty = power.script_figure(report(), "clock_activity", 2)
    assert density / 2e6 == pytest.approx(10.0)
    assert duty == pytest.approx(0.5)
    with pytest.raises(power.SimulationError, match="no output_load_pf"):
        power.script_figure("output_load_pf\n", "output_load_pf")


def test_activity_must_be_annotated():
    text = report()
    assert power.check_annotation(text) == 1145
    with pytest.raises(power.SimulationError, match="no pin activity"):
        power.check_annotation(text.replace("Annotated 1145", "Annotated 0"))
    with pytest.raises(power.SimulationError, match="no pin activity"):
        power.check_annotation(text.replace("Annotated 1145 pin activities.", ""))
    with pytest.raises(power.SimulationError, match="clock period"):
        power.check_annotation(text + "Warning 1452: clock clk vcd period 200.000 "
                                      "differs from SDC clock period 100.000\n")


def test_default_group_of_an_input_pin_gets_the_missing_states(tmp_path):
    print("power: Liberty default group limited to the states no condition holds")
    path = power.condition_liberty(CASES / "default_group.lib", tmp_path / "conditioned.lib")
    text = path.read_text()
    clock = text[text.index("pin (CLK)"):text.index("pin (D)")]
    assert clock.count("when :") == 3
    assert 'when : "!((D) | (!D * Q))";' in clock
    data = text[text.index("pin (D)"):]
    output = text[text.index("pin (Q)"):text.index("pin (CLK)")]
    assert "when" not in data and "when" not in output


def test_missing_or_garbled_liberty_fails(tmp_path):
    with pytest.raises(power.SimulationError, match="missing"):
        power.condition_liberty(tmp_path / "absent.lib", tmp_path / "out.lib")
    garbled = tmp_path / "garbled.lib"
    garbled.write_text("library (cells) {\n  cell (a) {\n")
    with pytest.raises(power.SimulationError, match="cannot read"):
        power.condition_liberty(garbled, tmp_path / "out.lib")
    assert not (tmp_path / "out.lib").exists()


def test_macro_row_from_the_deck_log(tmp_path):
    print("power: macro figures from the deck's log")
    (tmp_path / "run.log").write_text(MACRO_LOG)
    figures = power.macro_row(tmp_path)
    assert figures["macro_vdda_uw"] == pytest.approx(61.665)
    assert figures["macro_vddd_uw"] == pytest.approx(0.057)


def test_missing_or_garbled_macro_figure_fails(tmp_path):
    with pytest.raises(power.SimulationError, match="no simulation log"):
        power.macro_row(tmp_path)
    (tmp_path / "run.log").write_text(MACRO_LOG.replace("macro_vddd_uw = 5.700000e-02\n", ""))
    with pytest.raises(power.SimulationError, match="macro_vddd_uw"):
        power.macro_row(tmp_path)
    (tmp_path / "run.log").write_text(MACRO_LOG.replace("6.166500e+01", "nan"))
    with pytest.raises(power.SimulationError, match="not finite"):
        power.macro_row(tmp_path)


def test_short_row_fails(tmp_path):
    print("power: a row of 242 cycles")
    (tmp_path / "run.log").write_text(MACRO_LOG.replace("4.840000e+01", "2.420000e+01"))
    with pytest.raises(power.SimulationError, match="not 484 cycles"):
        power.macro_row(tmp_path)


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert power.main([]) == 1
    assert "SIGNOFF_DIR" in capsys.readouterr().err


def test_active_power_is_the_sum(monkeypatch, tmp_path, capsys):
    print("power: active_uw adds the macro's two supplies and the controller")
    (tmp_path / "run.log").write_text(MACRO_LOG)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setattr(power, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(power, "activity", lambda *args: "row.vcd")
    monkeypatch.setattr(power, "condition_liberty", lambda *args: tmp_path / "typ.lib")
    monkeypatch.setattr(power, "estimate_power", lambda *args: {
        "total_uw": 24.3, "clock_mhz": 10.0, "clock_duty": 0.5, "output_load_ff": 3.266})
    assert power.main([]) == 0
    out = capsys.readouterr().out
    assert "ctrl_row_uw = 24.300" in out
    assert "active_uw = 86.022" in out


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(power.SimulationError, match="iverilog is not on the PATH"):
        power.run_tool(["iverilog", "-V"], tmp_path, "tool.log", "the activity run")


def test_failed_activity_run_fails(tmp_path, monkeypatch):
    print("power: an activity run that reports a failure")
    kit = tmp_path / "kit"
    for model in power.CELL_MODELS:
        (kit / model).parent.mkdir(parents=True, exist_ok=True)
        (kit / model).write_text("// cell models\n")
    root = tmp_path / "root"
    (root / power.GATES).parent.mkdir(parents=True)
    (root / power.GATES).write_text("// netlist\n")
    tools = tmp_path / "tools"
    tools.mkdir()
    (tools / "iverilog").write_text("#!/bin/sh\nexit 0\n")
    (tools / "vvp").write_text("#!/bin/sh\necho 'power_tb: FAIL row 0 latched code 64'\necho 'power_tb: PASS'\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools), prepend=":")
    with pytest.raises(power.SimulationError, match="did not pass"):
        power.activity(tmp_path, root, kit)
    (tools / "vvp").write_text("#!/bin/sh\necho 'power_tb: row window'\n")
    with pytest.raises(power.SimulationError, match="did not pass"):
        power.activity(tmp_path, root, kit)
    (root / power.GATES).unlink()
    with pytest.raises(power.SimulationError, match="missing"):
        power.activity(tmp_path, root, kit)


def test_row_window_spans_row_0(tmp_path):
    print("power: the gate-level run dumps the 484 cycles before the first VALID, 1 ps early")
    vcd = tmp_path / power.activity(tmp_path, ROOT, power.pdk_root())
    times = [int(line[1:]) for line in vcd.read_text().splitlines() if line.startswith("#")]
    assert times[0] == 5_149_999 and times[-1] == 53_549_999
    assert "power_tb: row 0 code 128" in (tmp_path / "row_activity.log").read_text()


def test_unknown_window_fails(tmp_path):
    print("power: a window that the testbench does not know")
    with pytest.raises(power.SimulationError, match="vvp failed"):
        power.activity(tmp_path, ROOT, power.pdk_root(), "conversion")
    assert "FAIL unknown window conversion" in (tmp_path / "conversion_activity.log").read_text()
