# Tests of the model bench

import os
from pathlib import Path

import numpy as np
import pytest

from fractia import model_bench

CASES = Path(__file__).parent / "cases"
ROOT = Path(__file__).parent.parent
EXTRACTED = """* column, extracted
.subckt column pix0 pix1 col sel0 sel1 rst vcn vbp vcp vdda vssa
X6 xpix1_xcore_x col cap_cmim l=4u w=4u
X13 xpix0_xcore_x col cap_cmim l=4u w=4u
X29 xpix0_xcore_n1 pix0 vssa vssa sg13_hv_nmos w=2u l=1u
Cw41 col xpix0_xcore_x 8.764e-16
Cw62 col xpix1_xcore_x 6.8241e-16
.ends column
"""
NETLIST = """* cells
.subckt pixel_core gate pix col sel rst vcn vssa
XMIN n1 gate vssa vssa sg13_hv_nmos w=2u l=1u
XMCAS n2 vcn n1 vssa sg13_hv_nmos w=1u l=1u
XMSEL col sel n2 vssa sg13_hv_nmos w=0.6u l=0.5u
XCFB x col cap_cmim w=4u l=4u
.ends pixel_core
.subckt sh_network col ramp vout g samp track trackb hold holdb vdda vssa
XC1 g a cap_cmim w=11.5u l=11.5u
XC2 g b cap_cmim w=8u l=8u
Xsamp g samp vout vssa sg13_hv_nmos w=1u l=0.45u
Xhldn b hold vout vssa sg13_hv_nmos w=1u l=0.45u
Xtrkn a track col vssa sg13_hv_nmos w=1u
+ l=1u
.ends sh_network
"""


def linear_hold(c1=200e-15, c2=200e-15, node=50e-15, feedback=2e-15, gain_value=300.0):
    # small-signal charge balance on g with col moved by 1 V
    side = c2 + feedback
    gate = c1 / (c1 + side + node + side * gain_value)
    figures = {"trip_v": 0.75, "gate_real": gate, "gate_imag": 0.0, "out_real": -gain_value * gate,
               "out_imag": 0.0, "feedback_cap": feedback}
    inputs = np.linspace(0.74, 0.76, 21)
    data = np.column_stack([inputs, 0.75 - gain_value * (inputs - 0.75)])
    return figures, data


def ctia_table(open_loop=5000.0):
    lift = np.arange(0.05, 1.5, 0.01)
    gate = 0.6 - (lift - 0.1) / (open_loop - 1.0)
    return np.column_stack([lift, gate + lift, lift, gate])


def test_input_replica_copies_the_input_and_cascode():
    print("model bench: replica of the pixel input on pix")
    replica = model_bench.input_replica(NETLIST)
    assert replica.splitlines() == ["Xrin rn1 pix 0 0 sg13_hv_nmos w=2u l=1u",
                                    "Xrcas vdda vcn rn1 0 sg13_hv_nmos w=1u l=1u"]


def test_input_replica_without_gate_device_fails():
    print("model bench: pixel_core with nothing on its gate port")
    with pytest.raises(model_bench.BenchError, match="devices on its gate port"):
        model_bench.input_replica(NETLIST.replace("XMIN n1 gate", "XMIN n1 pix"))


def test_missing_subcircuit_fails():
    print("model bench: netlist without sh_network")
    with pytest.raises(model_bench.BenchError, match="no subcircuit sh_network"):
        model_bench.hold_capacitors(NETLIST.split(".subckt sh_network")[0])


def test_hold_capacitors_in_both_orders():
    print("model bench: C1 larger than C2, then C2 larger than C1")
    assert model_bench.hold_capacitors(NETLIST) == ([(11.5e-6, 11.5e-6)], [(8e-6, 8e-6)])
    swapped = NETLIST.replace("XC1 g a", "XC1 g b").replace("XC2 g b", "XC2 g a")
    assert model_bench.hold_capacitors(swapped) == ([(8e-6, 8e-6)], [(11.5e-6, 11.5e-6)])


def test_hold_capacitors_collect_every_unit():
    print("model bench: C1 as three units and C2 as two, each unit on its own line")
    units = NETLIST.replace("XC1 g a cap_cmim w=11.5u l=11.5u",
                            "XC1a g a cap_cmim w=5u l=5u\nXC1b g a cap_cmim w=5u l=5u\nXC1c g a cap_cmim w=5u l=5u")
    units = units.replace("XC2 g b cap_cmim w=8u l=8u", "XC2a g b cap_cmim w=4u l=4u\nXC2b g b cap_cmim w=4u l=4u")
    c1, c2 = model_bench.hold_capacitors(units)
    assert c1 == [pytest.approx((5e-6, 5e-6))] * 3
    assert c2 == [pytest.approx((4e-6, 4e-6))] * 2


def test_hold_capacitor_on_neither_side_fails():
    print("model bench: a MIM from g to a node with no switch on it")
    stray = NETLIST.replace("XC2 g b cap_cmim w=8u l=8u", "XC2 g b cap_cmim w=8u l=8u\nXC9 g z cap_cmim w=1u l=1u")
    with pytest.raises(model_bench.BenchError, match="neither the track nor the hold side"):
        model_bench.hold_capacitors(stray)


def test_sample_hold_halves_from_the_schematic(tmp_path, monkeypatch):
    print("model bench: an extracted sample_hold takes its halves from the schematic")
    schematic = tmp_path / "sample_hold.spice"
    schematic.write_text(".subckt sample_hold col\nX1 col a b\n.ends sample_hold\n"
                         ".subckt sh_network col\nR1 col 0 1\n.ends sh_network\n"
                         ".subckt sh_amp g\nR1 g 0 1\n.ends sh_amp\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sample_hold col\nR1 col 0 1\n.ends\n")
    monkeypatch.setattr(model_bench, "SAMPLE_HOLD_SCHEMATIC", str(schematic))
    text, halves = model_bench.sample_hold_halves(str(netlist))
    assert text == schematic.read_text()
    assert ".subckt sh_network" in halves and ".subckt sh_amp" in halves
    assert ".subckt sample_hold" not in halves
    schematic.write_text(".subckt sample_hold col\nX1 col a b\n.ends sample_hold\n")
    with pytest.raises(model_bench.BenchError, match="no sh_network and sh_amp"):
        model_bench.sample_hold_halves(str(netlist))


def test_hold_amplifier_recovers_the_node_capacitance():
    print("model bench: linear amplifier of gain 300 with Cg = 50 fF and Cgd = 2 fF")
    figures, data = linear_hold()
    result = model_bench.hold_amplifier(figures, data, 200e-15, 200e-15)
    assert result["sh_node_cap"] == pytest.approx(50e-15, rel=1e-6)
    assert result["sh_gain"] == pytest.approx(300.0, rel=1e-9)
    assert result["sh_feedback_cap"] == pytest.approx(2e-15)
    assert np.all(np.diff(result["sh_output_v"]) > 0)


def test_hold_amplifier_with_negative_feedback_capacitance_fails():
    print("model bench: gate-drain capacitance read with the wrong sign")
    figures, data = linear_hold()
    figures["feedback_cap"] = -2e-15
    with pytest.raises(model_bench.BenchError, match="gate-drain"):
        model_bench.hold_amplifier(figures, data, 200e-15, 200e-15)


def test_non_inverting_hold_amplifier_fails():
    print("model bench: amplifier transfer rising with its input")
    figures, data = linear_hold()
    data[:, 1] = data[::-1, 1]
    with pytest.raises(model_bench.BenchError, match="inverting"):
        model_bench.hold_amplifier(figures, data, 200e-15, 200e-15)


def test_ctia_loop_reads_gain_and_input_capacitance():
    print("model bench: CTIA of gain 5000 with a divider of 0.4")
    figures = {"divider": 0.4, "divider_phase": 0.0, "cap_carea": 1.5e-15}
    result = model_bench.ctia_loop(figures, ctia_table(5000.0), 24.64e-15)
    assert result["cin"] == pytest.approx(1.5 * 24.64e-15, rel=1e-9)
    assert result["ctia_gain"] == pytest.approx(5000.0, rel=1e-3)


def test_ctia_loop_with_wrong_sign_fails():
    print("model bench: gate rising with the column")
    table = ctia_table()
    table[:, 3] = 1.2 - table[:, 3]
    with pytest.raises(model_bench.BenchError, match="not above 1"):
        model_bench.ctia_loop({"divider": 0.4, "divider_phase": 0.0, "cap_carea": 1.5e-15}, table, 24.64e-15)


def test_ctia_sweep_cut_short_fails():
    print("model bench: DC sweep that stopped at 1 V of lift")
    table = ctia_table()
    with pytest.raises(model_bench.BenchError, match="short of the full swing"):
        model_bench.ctia_loop({"divider": 0.4, "divider_phase": 0.0, "cap_carea": 1.5e-15}, table[table[:, 0] < 1.0],
                              24.64e-15)


def test_ctia_divider_above_one_fails():
    print("model bench: divider of 1.3")
    with pytest.raises(model_bench.BenchError, match="divider"):
        model_bench.ctia_loop({"divider": 1.3, "divider_phase": 0.0, "cap_carea": 1.5e-15}, ctia_table(), 24.64e-15)


def test_failed_measure_fails():
    print("model bench: ngspice log of a failed measure")
    path = CASES / "model_failed_measure.log"
    assert model_bench.read_figures(path, ("trip_v",)) == {"trip_v": 1.0}
    with pytest.raises(model_bench.BenchError, match="lacks divider"):
        model_bench.read_figures(path, ("trip_v", "divider"))


def test_garbled_figure_fails(tmp_path):
    print("model bench: figure that is not a number")
    path = tmp_path / "run.log"
    path.write_text("trip_v = 0.75V\n")
    with pytest.raises(model_bench.BenchError, match="not a number"):
        model_bench.read_figures(path, ("trip_v",))


def test_missing_log_and_table_fail(tmp_path):
    print("model bench: no log, no table, a short table")
    with pytest.raises(model_bench.BenchError, match="no simulation log"):
        model_bench.read_figures(tmp_path / "ctia.log", ("divider",))
    with pytest.raises(model_bench.BenchError, match="no table"):
        model_bench.read_table(tmp_path / "ctia_dc.txt", 4)
    (tmp_path / "short.txt").write_text("0.05 3.6 0.05 0.14\n0.06 3.6 0.06 0.14\n")
    with pytest.raises(model_bench.BenchError, match="shape"):
        model_bench.read_table(tmp_path / "short.txt", 4)


def test_error_in_both_directions():
    print("model bench: model 5 % low, then 5 % high")
    assert model_bench.error_pct(0.95, 1.0) == pytest.approx(5.0)
    assert model_bench.error_pct(1.05, 1.0) == pytest.approx(5.0)
    with pytest.raises(model_bench.BenchError, match="not positive"):
        model_bench.error_pct(1.0, -0.97)


def test_block_deck_swaps_the_design_includes(tmp_path):
    print("model bench: gain deck with its includes replaced")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt level_up in out outb pd vddl vssl vdda vssa\n.ends level_up\n")
    deck = model_bench.block_deck(model_bench.GAIN_DECK, "/run/header.spice", str(netlist))
    lines = deck.splitlines()
    assert lines[1:3] == ['.include "/run/header.spice"', f'.include "{netlist}"']
    assert not any(line.startswith(".include design/") for line in lines)
    assert sum(line.lower().startswith(".subckt level_up_single ") for line in lines) == 1
    assert not any(line.lower().startswith(".subckt level_up ") for line in lines)
    with pytest.raises(model_bench.BenchError, match="netlist"):
        model_bench.block_deck(model_bench.GAIN_DECK, "h", str(tmp_path / "missing.spice"))
    plain = tmp_path / "plain.sp"
    plain.write_text("* no includes\nV1 a 0 1\n.end\n")
    with pytest.raises(model_bench.BenchError, match="includes no design file"):
        model_bench.block_deck(str(plain), "h", "n")


def test_spiceinit_resolves_the_kit_paths(tmp_path):
    print("model bench: kit .spiceinit with four osdi lines")
    folder = tmp_path / "ihp-sg13g2" / "libs.tech" / "ngspice"
    (folder / "osdi").mkdir(parents=True)
    names = ("psp103", "psp103_nqs", "r3_cmc", "mosvar")
    for name in names:
        (folder / "osdi" / f"{name}.osdi").write_text("")
    (folder / ".spiceinit").write_text("* init\n" + "".join(
        f"osdi  '$PDK_ROOT/$PDK/libs.tech/ngspice/osdi/{name}.osdi'\n" for name in names))
    lines = model_bench.spiceinit_lines(str(tmp_path))
    assert lines[0] == "set num_threads=1"
    assert lines[1] == f"osdi {folder}/osdi/psp103.osdi"
    assert len(lines) == 5
    (folder / "osdi" / "mosvar.osdi").unlink()
    with pytest.raises(model_bench.BenchError, match="missing"):
        model_bench.spiceinit_lines(str(tmp_path))


def test_failing_ngspice_fails(tmp_path, monkeypatch):
    print("model bench: ngspice that exits with 1")
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\necho 'Error: no such model'\nexit 1\n")
    os.chmod(tool / "ngspice", 0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    with pytest.raises(model_bench.BenchError, match="stopped with code 1"):
        model_bench.run_deck(str(tmp_path), "ctia", "* deck\n.end\n")


def test_stale_table_is_removed(tmp_path, monkeypatch):
    print("model bench: a run that writes nothing leaves no old table")
    tool = tmp_path / "bin"
    tool.mkdir()
    (tool / "ngspice").write_text("#!/bin/sh\nexit 0\n")
    os.chmod(tool / "ngspice", 0o755)
    monkeypatch.setenv("PATH", f"{tool}:{os.environ['PATH']}")
    (tmp_path / "ctia_dc.txt").write_text("old\n")
    model_bench.run_deck(str(tmp_path), "ctia", "* deck\n.end\n", ("ctia_dc.txt",))
    assert not (tmp_path / "ctia_dc.txt").exists()


def test_without_signoff_environment_fails(monkeypatch, capsys):
    print("model bench: run outside signoff")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(name, raising=False)
    assert model_bench.main() == 1
    assert "run this through signoff sim" in capsys.readouterr().err


def test_ctia_input_capacitance_takes_the_deck_pixel_mim():
    print("model bench: divider of 0.5 against a 20 fF and a 30 fF pixel MIM")
    figures = {"divider": 0.5, "divider_phase": 0.0, "cap_carea": 1.5e-15}
    assert model_bench.ctia_loop(figures, ctia_table(), 20e-15)["cin"] == pytest.approx(20e-15, rel=1e-9)
    assert model_bench.ctia_loop(figures, ctia_table(), 30e-15)["cin"] == pytest.approx(30e-15, rel=1e-9)


def test_schematic_cfb_is_the_gain_bench_reading(tmp_path):
    print("model bench: schematic Cfb read as the gain bench reads it")
    path = tmp_path / "cells.spice"
    path.write_text(".subckt column pix0 col\nXPIX0 pix0 col pixel\n.ends column\n" + NETLIST)
    assert model_bench.feedback(str(path), 1.5e-15) == (pytest.approx(24.64e-15, rel=1e-9), 0.0)
    assert model_bench.pixel_source(str(path)) == str(path)
    assert model_bench.pixel_feedback(str(path), 1.5e-15) == pytest.approx(24.64e-15, rel=1e-9)


def test_extracted_cfb_adds_the_wiring_of_pixel_0(tmp_path):
    print("model bench: extracted Cfb of pixel 0, MIM and wiring")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    cfb, wiring = model_bench.feedback(str(path), 1.5e-15)
    assert cfb == pytest.approx(25.5164e-15, rel=1e-9)
    assert wiring == pytest.approx(0.8764e-15, rel=1e-9)


def test_extracted_column_takes_the_schematic_pixel(tmp_path, monkeypatch):
    print("model bench: flat extracted column, pixel_core from the schematic")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.chdir(ROOT)
    pixel_path = model_bench.pixel_source(str(path))
    assert pixel_path == str(ROOT / model_bench.PIXEL_SCHEMATIC)
    assert model_bench.pixel_feedback(pixel_path, 1.5e-15) == pytest.approx(24.64e-15, rel=1e-9)


def test_pixel_schematic_without_pixel_core_fails(tmp_path, monkeypatch):
    print("model bench: extracted column beside a pixel file that lacks pixel_core")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.setattr(model_bench, "PIXEL_SCHEMATIC", str(path))
    with pytest.raises(model_bench.BenchError, match="no pixel_core"):
        model_bench.pixel_source(str(path))


def test_extracted_column_without_pixel_0_mim_fails(tmp_path):
    print("model bench: extracted column without pixel 0's MIM")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED.replace("X13 xpix0_xcore_x col cap_cmim l=4u w=4u\n", ""))
    with pytest.raises(model_bench.BenchError, match="found 0 cap_cmim from x of pixel 0"):
        model_bench.feedback(str(path), 1.5e-15)


def test_missing_pixel_schematic_fails(tmp_path, monkeypatch):
    print("model bench: extracted column and no pixel schematic")
    path = tmp_path / "cells.spice"
    path.write_text(EXTRACTED)
    monkeypatch.chdir(tmp_path)
    with pytest.raises(model_bench.BenchError, match="no netlist"):
        model_bench.pixel_source(str(path))


def test_block_decks_take_the_pixel_from_the_schematic_beside_an_extracted_column(tmp_path, monkeypatch):
    print("model bench: CTIA and sample-and-hold decks against an extracted column and sample-and-hold")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(EXTRACTED + ".subckt sample_hold col\n.ends sample_hold\n.subckt bias ibias\n.ends bias\n")
    monkeypatch.chdir(ROOT)
    ctia = model_bench.block_deck(model_bench.CTIA_DECK, "/run/header.spice", str(netlist))
    assert sum(line.lower().startswith(".subckt pixel_core ") for line in ctia.splitlines()) == 1
    assert not any(line.lower().startswith(".subckt column ") for line in ctia.splitlines())
    sh = model_bench.block_deck(model_bench.SH_DECK, "/run/header.spice", str(netlist))
    names = [line.split()[1].lower() for line in sh.splitlines() if line.lower().startswith(".subckt ")]
    assert sorted(names) == ["sh_amp", "sh_network"]


def test_ctia_deck_replica_follows_the_pixel():
    print("model bench: the CTIA deck's replica against pixel_core, then against a wider input device")
    deck = (ROOT / model_bench.CTIA_DECK).read_text()
    pixel = (ROOT / model_bench.PIXEL_SCHEMATIC).read_text()
    model_bench.check_replica(deck, pixel)
    with pytest.raises(model_bench.BenchError, match="replica"):
        model_bench.check_replica(deck, pixel.replace("XMIN n1 gate vssa vssa sg13_hv_nmos w=2u", "XMIN n1 gate vssa vssa sg13_hv_nmos w=4u"))


def test_ctia_deck_takes_the_divider_at_mid_swing():
    print("model bench: the CTIA deck's AC point is the model's mid-swing lift")
    deck = (ROOT / model_bench.CTIA_DECK).read_text()
    lifts = [float(line.split("=")[1]) for line in deck.splitlines() if line.startswith("alter Vlift dc")]
    assert lifts == [pytest.approx(model_bench.MID_SWING_V)]
