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
    assert power.main([]) == 1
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


def test_failed_deck_fails(tmp_path, monkeypatch):
    print("power: one deck that ngspice refuses, one that runs")
    monkeypatch.setenv("PATH", str(tmp_path), prepend=":")
    fake = tmp_path / "ngspice"
    fake.write_text("#!/bin/sh\ncase \"$2\" in bad.sp) echo broken; exit 1;; esac\necho 'ctrl_uw = 2.5'\n")
    fake.chmod(0o755)
    with pytest.raises(power.SimulationError, match="bad.sp"):
        power.finish_deck(tmp_path, "bad", power.start_deck(tmp_path, "bad", "* bad\n"))
    figures = power.finish_deck(tmp_path, "good", power.start_deck(tmp_path, "good", "* good\n"))
    assert figures["ctrl_uw"] == 2.5 and figures["cpu_s"] >= 0


# Controller power from switching activity

CASES = Path(__file__).resolve().parent / "cases" / "power"

# Five cycles of a 100-tick clock with a 3-bit count and a strobe, written for these tests
WINDOW_VCD = """$timescale 1ps $end
$scope module bench $end
$scope module dut $end
$var wire 1 ! clk $end
$var wire 1 " valid $end
$var wire 3 # count [2:0] $end
$upscope $end
$upscope $end
$enddefinitions $end
$comment Show the parameter values. $end
#0
$dumpvars
0!
0"
b000 #
$end
#50
1!
b001 #
#100
0!
#150
1!
b010 #
#200
0!
#250
1!
1"
b011 #
#300
0!
0"
#350
1!
b100 #
#400
0!
#450
1!
1"
#500
0!
"""
SCOPE = "bench/dut"


def transitions(waveform, code):
    values = [value for _, value in waveform.changes[code]]
    return sum(1 for before, after in zip(values, values[1:]) if before != after)


def test_report_total_in_microwatts():
    print("power: Total row of an OpenSTA report in watts")
    rows = power.parse_power_report((CASES / "report_row.txt").read_text())
    assert rows["Total"][3] * 1e6 == pytest.approx(25.07333, rel=1e-6)
    assert rows["Sequential"][0] == pytest.approx(1.912715e-05, rel=1e-6)
    assert rows["Clock"][1] == pytest.approx(3.468275e-06, rel=1e-6)


def test_report_in_milliwatts_is_scaled():
    text = (CASES / "report_row.txt").read_text().replace("(Watts)", "(mW)")
    rows = power.parse_power_report(text)
    assert rows["Total"][3] == pytest.approx(2.507333e-08, rel=1e-6)


def test_report_in_unknown_unit_fails():
    text = (CASES / "report_row.txt").read_text().replace("(Watts)", "(furlongs)")
    with pytest.raises(power.SimulationError, match="unknown unit"):
        power.parse_power_report(text)


def test_missing_report_fails():
    with pytest.raises(power.SimulationError, match="no report_power table"):
        power.parse_power_report("Annotated 1145 pin activities.\n")


def test_report_without_total_fails():
    text = "\n".join(line for line in (CASES / "report_row.txt").read_text().splitlines()
                     if not line.startswith("Total"))
    with pytest.raises(power.SimulationError, match="no Total row"):
        power.parse_power_report(text)


def test_garbled_total_fails():
    text = (CASES / "report_row.txt").read_text().replace("2.507333e-05 100.0%", "5.014666e-05 100.0%")
    with pytest.raises(power.SimulationError, match="does not add up"):
        power.parse_power_report(text)


def test_group_lost_from_report_fails():
    text = "\n".join(line for line in (CASES / "report_row.txt").read_text().splitlines()
                     if not line.startswith("Clock"))
    with pytest.raises(power.SimulationError, match="groups do not add up"):
        power.parse_power_report(text)


def test_output_load_in_femtofarads():
    assert power.parse_output_load((CASES / "report_row.txt").read_text()) == pytest.approx(3.266)
    with pytest.raises(power.SimulationError, match="no output load"):
        power.parse_output_load("output_load_pf\n")


def test_activity_must_be_annotated():
    text = (CASES / "report_row.txt").read_text()
    assert power.check_annotation(text) == 1145
    with pytest.raises(power.SimulationError, match="no pin activity"):
        power.check_annotation(text.replace("Annotated 1145", "Annotated 0"))
    with pytest.raises(power.SimulationError, match="no pin activity"):
        power.check_annotation(text.replace("Annotated 1145 pin activities.", ""))
    with pytest.raises(power.SimulationError, match="clock period"):
        power.check_annotation(text + "Warning 1452: clock clk vcd period 200.000 "
                                      "differs from SDC clock period 100.000\n")


def test_clock_activity():
    density, duty = power.parse_clock_activity((CASES / "report_row.txt").read_text())
    assert density / 2e6 == pytest.approx(10.0)
    assert duty == pytest.approx(0.5)
    with pytest.raises(power.SimulationError, match="no clock activity"):
        power.parse_clock_activity("Group Internal\n")


def window_file(folder):
    path = folder / "window.vcd"
    path.write_text(WINDOW_VCD)
    return path


def test_vcd_is_read(tmp_path):
    waveform = power.read_vcd(window_file(tmp_path))
    assert waveform.tick_s == pytest.approx(1e-12)
    assert waveform.rising(SCOPE, "clk") == [50, 150, 250, 350, 450]
    assert waveform.rising(SCOPE, "valid") == [250, 450]
    assert waveform.value_at(waveform.code(SCOPE, "count"), 349) == "011"
    assert waveform.end == 500


def test_window_counts_its_first_edge_and_not_its_last(tmp_path):
    print("power: window [100, 300) of a 100-tick clock")
    waveform = power.read_vcd(window_file(tmp_path))
    path = tmp_path / "cut_window.vcd"
    path.write_text(power.window_vcd(waveform, 100, 300))
    window = power.read_vcd(path)
    clk, valid, count = (window.code(SCOPE, name) for name in ("clk", "valid", "count"))
    assert window.changes[clk][0] == (100, "1")
    assert transitions(window, clk) == 4
    assert transitions(window, valid) == 1
    assert transitions(window, count) == 2
    assert window.value_at(count, 299) == "011"
    assert window.end == 300


def test_window_outside_the_run_fails(tmp_path):
    waveform = power.read_vcd(window_file(tmp_path))
    with pytest.raises(power.SimulationError, match="not inside the run"):
        power.window_vcd(waveform, 300, 600)
    with pytest.raises(power.SimulationError, match="not inside the run"):
        power.window_vcd(waveform, 300, 100)


def test_row_and_clock_from_the_waveform(tmp_path):
    waveform = power.read_vcd(window_file(tmp_path))
    assert power.clock_period(waveform, SCOPE) == 100
    assert power.row_window(waveform, SCOPE) == (50, 250)


def test_missing_or_garbled_vcd_fails(tmp_path):
    with pytest.raises(power.SimulationError, match="cannot read"):
        power.read_vcd(tmp_path / "absent.vcd")
    text = WINDOW_VCD
    cut = tmp_path / "cut.vcd"
    cut.write_text(text.split("$enddefinitions")[0])
    with pytest.raises(power.SimulationError, match="no \\$enddefinitions"):
        power.read_vcd(cut)
    stranger = tmp_path / "stranger.vcd"
    stranger.write_text(text.replace("#350\n1!", "#350\n1%"))
    with pytest.raises(power.SimulationError, match="unknown variable"):
        power.read_vcd(stranger)


def test_default_group_of_an_input_pin_gets_the_missing_states():
    print("power: Liberty default group limited to the states no condition holds")
    text = power.condition_default_groups((CASES / "default_group.lib").read_text())
    clock = text[text.index("pin (CLK)"):text.index("pin (D)")]
    assert clock.count("when :") == 3
    assert 'when : "!((D) | (!D * Q))";' in clock
    assert clock.index('"!((D) | (!D * Q))"') > clock.index('values ("0.02")')
    data = text[text.index("pin (D)"):]
    output = text[text.index("pin (Q)"):text.index("pin (CLK)")]
    assert "when" not in data and "when" not in output


def test_unbalanced_liberty_fails():
    with pytest.raises(power.SimulationError, match="unclosed"):
        power.condition_default_groups("library (cells) {\n  cell (a) {\n")


def test_missing_tool_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(power.SimulationError, match="iverilog is not on the PATH"):
        power.run_tool(["iverilog", "-V"], tmp_path, "tool.log", "the activity run")


def test_flip_flops_follow_the_verilog_order():
    spice = "x0 a b vddc vssd sg13g2_inv_1\nx1 n5 clk b rst vddc vssd sg13g2_dfrbpq_1\n"
    gates = "  sg13g2_inv_1 _1_ (\n  sg13g2_dfrbpq_1 _2_ (\n"
    assert power.flip_flops(spice, gates) == [(1, "_2_", "n5")]
    with pytest.raises(power.SimulationError, match="cell 1 is"):
        power.flip_flops(spice, gates.replace("dfrbpq", "dfrbp"))


def test_active_power_is_the_sum(monkeypatch, tmp_path, capsys):
    print("power: active_uw adds the macro's two supplies and the controller")
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(power, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(power, "listed_cells", lambda netlist: set())
    monkeypatch.setattr(power, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(power, "macro_deck", lambda *args: "* macro\n")
    monkeypatch.setattr(power, "start_deck", lambda *args: None)
    monkeypatch.setattr(power, "finish_deck", lambda *args: {
        "macro_vdda_uw": 61.5, "macro_vddd_uw": 0.25, "row_us": 48.4})
    monkeypatch.setattr(power, "controller_row", lambda *args: {
        "ctrl_row_uw": 25.0, "ctrl_row_cycles": 484, "ctrl_clock_mhz": 10.0, "ctrl_output_load_ff": 3.3})
    assert power.main([]) == 0
    out = capsys.readouterr().out
    assert "ctrl_row_uw = 25.000" in out
    assert "active_uw = 86.750" in out


def test_failed_estimate_fails_the_bench(monkeypatch, tmp_path, capsys):
    for name in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]:
        monkeypatch.setenv(name, str(tmp_path))
    monkeypatch.setattr(power, "pdk_root", lambda: tmp_path)
    monkeypatch.setattr(power, "listed_cells", lambda netlist: set())
    monkeypatch.setattr(power, "write_spiceinit", lambda folder: None)
    monkeypatch.setattr(power, "macro_deck", lambda *args: "* macro\n")

    class Deck:
        killed = False

        def kill(self):
            Deck.killed = True

    monkeypatch.setattr(power, "start_deck", lambda *args: Deck())

    def broken(*args):
        raise power.SimulationError("sta is not on the PATH")

    monkeypatch.setattr(power, "controller_row", broken)
    assert power.main([]) == 1
    assert "sta is not on the PATH" in capsys.readouterr().err
    assert Deck.killed


def test_activity_run_with_a_wrong_code_fails(tmp_path, monkeypatch):
    print("power: an activity run whose row 0 code is not the comparator's fails")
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
    (tools / "vvp").write_text("#!/bin/sh\necho 'power_tb: row 0 code 64 at 1 ps'\n"
                               "echo 'power_tb: row 1 code 128 at 2 ps'\n")
    for tool in tools.iterdir():
        tool.chmod(0o755)
    monkeypatch.setenv("PATH", str(tools), prepend=":")
    with pytest.raises(power.SimulationError, match="row 0 gave code 64"):
        power.simulate_activity(tmp_path, root, kit)
    (tools / "vvp").write_text("#!/bin/sh\necho 'power_tb: FAIL no second VALID within 4000 cycles'\nexit 1\n")
    with pytest.raises(power.SimulationError, match="vvp failed"):
        power.simulate_activity(tmp_path, root, kit)


def flop_waveform():
    variables = {(power.SCOPE, "comp"): "c", (f"{power.SCOPE}/_1_", "Q"): "q"}
    changes = {"c": [(0, "0"), (700, "1")], "q": [(0, "0"), (550, "1")]}
    return power.Waveform("$enddefinitions $end\n", 1e-9, variables, changes, 1000)


def test_preset_and_comparator_follow_the_activity_run():
    print("power: conversion deck preset from the activity run")
    bench = "* title\nvrst rst_n 0 pwl(0 0 200n 0 201n 1.2)\nvcomp comp 0 0\n.csparam t_from=450n\n" \
            ".csparam t_to=2450n\n.control\nsave vvddc#branch\nprint ctrl_uw\n.endc\n"
    deck = power.conversion_deck(bench, flop_waveform(), [(7, "_1_", "n5")], 600, (250, 450))
    assert ".ic v(xctrl.x7.net5)=1.2 v(xctrl.x7.net2)=0.0 v(xctrl.x7.net1)=0.0" in deck
    assert "vcomp comp 0 pwl(0 0.0 100n 0.0 101n 1.2)" in deck
    assert ".csparam t_to=450n" in deck and "vrst rst_n 0 1.2" in deck
    checked = power.with_state_checks(deck, [(7, "_1_", "n5")], 440, "ctrl.spice")
    assert "meas tran state_x7 find v(xctrl.n5) at=440n" in checked
    assert checked.index("state_x7") < checked.index("print ctrl_uw")


def test_state_check_names_the_flop_that_differs():
    waveform = flop_waveform()
    flops = [(7, "_1_", "n5")]
    assert power.state_errors({"state_x7": 1.19}, waveform, flops, 0, 600) == []
    assert power.state_errors({"state_x7": 0.01}, waveform, flops, 0, 600) == ["_1_"]
    assert power.state_errors({"state_x7": 1.19}, waveform, flops, 0, 500) == ["_1_"]
    with pytest.raises(power.SimulationError, match="state_x7"):
        power.state_errors({}, waveform, flops, 0, 600)


def test_partial_window_of_a_stopped_transient():
    log = "ctrl_uw             =  2.272979e+01 from=  2.500000e-07 to=  1.850300e-06\n"
    assert power.partial_window(log, 1000, 100, 1.0) == (1000, 2600, pytest.approx(22.72979))
    assert power.partial_window("ctrl_uw = 2.272979e+01\n", 1000, 100, 1.0) is None
    assert power.partial_window(log.replace("1.850300e-06", "2.600000e-07"), 1000, 100, 1.0) is None
