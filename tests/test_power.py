# Tests of the active power bench's parsing

from pathlib import Path

import pytest

from fractia import power


def test_figures_from_print_lines():
    log = "\n".join([
        "macro_vdda_uw       =  5.312000e+01 from=  7.2e-06 to=  5.5e-05",
        "row_us = 4.840000e+01",
        "macro_vdda_uw = 5.312000e+01",
        "macro_vddd_uw = -2.5e+00",
    ])
    figures = power.parse_figures(log, "test")
    assert figures["macro_vdda_uw"] == pytest.approx(53.12)
    assert figures["macro_vddd_uw"] == pytest.approx(-2.5)
    assert figures["row_us"] == pytest.approx(48.4)


def test_missing_figure_fails():
    figures = power.parse_figures("macro_vdda_uw = 1.0\n", "test")
    with pytest.raises(power.SimulationError, match="macro_vddd_uw"):
        power.require(figures, ["macro_vdda_uw", "macro_vddd_uw"], "macro_row")


def test_garbled_value_is_not_a_figure():
    figures = power.parse_figures("ctrl_uw = nan\nctrl_uw = 1.2.3\n", "test")
    assert "ctrl_uw" not in figures


def test_outside_signoff_fails(monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert power.main() == 1
    assert "SIGNOFF_HEADER" in capsys.readouterr().err


def test_listed_includes_are_dropped(tmp_path):
    design = tmp_path / "top.spice"
    design.write_text("* top\n.include design/column.spice\n.include design/other.spice\n.subckt top a\n.ends\n")
    text = power.circuit_text(design, {"column"})
    assert ".include design/column.spice" not in text
    assert ".include design/other.spice" in text


def test_missing_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(power.SimulationError, match="PDK_ROOT is not set"):
        power.write_spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_wrong_pdk_root_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(power.SimulationError, match="spiceinit"):
        power.write_spiceinit(tmp_path)


def test_macro_deck_keeps_truncation_tolerance():
    root = Path(__file__).resolve().parents[1]
    deck = power.macro_deck("header.spice", "netlist.spice", set(), root)
    control = deck.split(".control")[1]
    assert control.index("set xtrtol=7") < control.index("tran ")


def test_unlisted_subcircuits_of_a_cell_file_are_kept(tmp_path):
    (tmp_path / "design").mkdir()
    (tmp_path / "design" / "shift.spice").write_text(
        "* shifters\n.subckt shift a b\nR1 a b 1k\n.ends shift\n"
        ".subckt shift_single a b\nR1 a b 2k\n.ends shift_single\n")
    top = tmp_path / "design" / "top.spice"
    top.write_text("* top\n.include design/shift.spice\n.subckt top a\n.ends\n")
    text = power.circuit_text(top, {"shift"})
    assert ".include design/shift.spice" not in text
    assert ".subckt shift_single a b" in text and "R1 a b 2k" in text
    assert ".subckt shift a b" not in text


def test_failed_deck_fails_after_both_finish(tmp_path, monkeypatch):
    print("power: one deck that ngspice refuses, one that runs")
    monkeypatch.setenv("PATH", str(tmp_path), prepend=":")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ncase \"$2\" in bad.sp) echo broken; exit 1;; esac\necho 'ctrl_uw = 2.5'\n")
    fake.chmod(0o755)
    with pytest.raises(power.SimulationError, match="bad.sp"):
        power.run_decks(tmp_path, {"good": "* good\n", "bad": "* bad\n"})
    assert power.run_decks(tmp_path, {"good": "* good\n"}) == {"good": {"ctrl_uw": 2.5}}
