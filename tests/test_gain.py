# Tests of the conversion gain measurement

import pytest

from fractia import gain

CFB = 1.5e-15 * 16 + 40e-18 * 16
MIM = CFB
WIRING = 0.8764e-15 + 0.1e-15 + 0.08557e-15
INTEGRATION_S = 19.8e-6
EXTRACTED = """* column, extracted
.subckt column pix0 pix1 col sel0 sel1 rst vcn vbp vcp vdda vssa
X6 xpix1_xcore_x col cap_cmim l=4u w=4u
X13 xpix0_xcore_x col cap_cmim l=4u w=4u
X45 xpix0_xcore_x rst col vssa sg13_hv_nmos ad=0.102p pd=1.28u as=0.102p ps=1.28u w=0.3u l=0.45u
X77 pix0 sel0 xpix0_xcore_x vssa sg13_hv_nmos w=0.5u l=0.5u
Cw41 col xpix0_xcore_x 8.764e-16
Cw42 xpix0_xcore_x col 1e-16
Cw43 col xpix1_xcore_x 9.1e-16
Cw1 col pix0 8.557e-17
Cw2 pix1 col 7.9e-17
Cw3 pix0 vssa 2.1e-16
Cw530 vssa xpix0_xcore_x 9.0295e-16
.ends column
"""
NETLIST = """* cells
.subckt column pix0 col sel0 rst vcn vbp vcp vdda vssa
XPIX0 pix0 col sel0 rst vcn vssa pixel
.ends column
.subckt pixel_core gate pix col sel rst vcn vssa
XMIN n1 gate vssa vssa sg13_hv_nmos w=2u l=1u
XCFB x col cap_cmim w=4u l=4u
.ends pixel_core
.subckt sh_network col ramp vout g samp track trackb hold holdb vdda vssa
XC1 g a cap_cmim w=11.5u l=11.5u
.ends sh_network
"""


def run_log(held_20, held_70, photo_20=0.3e-9, photo_70=1.05e-9, extra=""):
    return (f"held_20_v           =  {held_20:.9e}\n"
            f"held_70_v           =  {held_70:.9e}\n"
            "cap_carea           =  1.500000e-15\n"
            f"photo_20_a = {photo_20}\nphoto_70_a = {photo_70}\n" + extra)


def write_case(tmp_path, log, netlist=NETLIST):
    log_path = tmp_path / "run.log"
    netlist_path = tmp_path / "cells.spice"
    log_path.write_text(log)
    netlist_path.write_text(netlist)
    return str(log_path), str(netlist_path)


def held(fraction_gain, photo, integration_s=INTEGRATION_S):
    return 0.5 + fraction_gain * photo * integration_s / CFB


def test_mim_capacitance_matches_the_kit_equation():
    print("gain: 4 x 4 um and 4 x 8 um at typical cap_carea")
    assert gain.mim_capacitance(4e-6, 4e-6, 1.5e-15) == pytest.approx(24.64e-15, rel=1e-9)
    assert gain.mim_capacitance(4e-6, 8e-6, 1.5e-15) == pytest.approx(48.96e-15, rel=1e-9)


def test_exact_gain_reads_one(tmp_path, capsys):
    print("gain: held levels exactly 1/Cfb apart")
    log = run_log(held(1.0, 0.3e-9), held(1.0, 1.05e-9))
    assert gain.main(list(write_case(tmp_path, log))) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["cg_ratio"]) == pytest.approx(1.0, rel=1e-5)
    assert float(lines["cfb_ff"]) == pytest.approx(24.64, rel=1e-5)


def test_levels_of_a_20_us_integration_read_1_pct_high(tmp_path):
    print("gain: held levels of a 20 us integration against the 198-cycle one")
    log = run_log(held(1.0, 0.3e-9, 20e-6), held(1.0, 1.05e-9, 20e-6))
    figures = gain.read_figures(write_case(tmp_path, log)[0])
    assert gain.conversion_gain(figures, CFB) == pytest.approx(200 / 198, rel=1e-6)


def test_half_gain_reads_half(tmp_path):
    print("gain: held levels half as far apart")
    figures = gain.read_figures(write_case(tmp_path, run_log(held(0.5, 0.3e-9), held(0.5, 1.05e-9)))[0])
    assert gain.conversion_gain(figures, CFB) == pytest.approx(0.5, rel=1e-6)


def test_swapped_levels_give_a_negative_gain(tmp_path):
    print("gain: 70% level below the 20% level")
    figures = gain.read_figures(write_case(tmp_path, run_log(held(1.0, 1.05e-9), held(1.0, 0.3e-9)))[0])
    assert gain.conversion_gain(figures, CFB) == pytest.approx(-1.0, rel=1e-6)


def test_swapped_photocurrents_fail(tmp_path):
    print("gain: 20% photocurrent above the 70% one")
    figures = gain.read_figures(write_case(tmp_path, run_log(0.7, 1.3, photo_20=1.05e-9, photo_70=0.3e-9))[0])
    with pytest.raises(gain.MeasurementError):
        gain.conversion_gain(figures, CFB)


def test_missing_log_fails(tmp_path, capsys):
    print("gain: no run.log")
    netlist_path = tmp_path / "cells.spice"
    netlist_path.write_text(NETLIST)
    assert gain.main([str(tmp_path / "run.log"), str(netlist_path)]) == 1
    assert "no simulation log" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path, capsys):
    print("gain: held_70_v absent, as after a failed measure")
    log = run_log(0.7, 1.3).replace("held_70_v", "held_7O_v")
    assert gain.main(list(write_case(tmp_path, log))) == 1
    assert "lacks held_70_v" in capsys.readouterr().err


def test_garbled_figure_fails(tmp_path, capsys):
    print("gain: held_20_v is not a number")
    log = run_log(0.7, 1.3).replace("held_20_v           =  7.000000000e-01", "held_20_v = 0.7x")
    assert gain.main(list(write_case(tmp_path, log))) == 1
    assert "not a number" in capsys.readouterr().err


def test_extracted_gain_divides_by_mim_and_wiring(tmp_path, capsys):
    print("gain: extracted column, held levels exactly 1/(MIM + wiring) apart")
    cfb = MIM + WIRING
    low = 0.5 + 0.3e-9 * INTEGRATION_S / cfb
    high = 0.5 + 1.05e-9 * INTEGRATION_S / cfb
    assert gain.main(list(write_case(tmp_path, run_log(low, high), EXTRACTED))) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["cg_ratio"]) == pytest.approx(1.0, rel=1e-5)
    assert float(lines["cfb_ff"]) == pytest.approx(25.70197, rel=1e-5)
    assert float(lines["cfb_mim_ff"]) == pytest.approx(24.64, rel=1e-5)
    assert float(lines["cfb_wiring_ff"]) == pytest.approx(1.06197, rel=1e-5)


def test_schematic_counts_pix_to_col(tmp_path, capsys):
    print("gain: schematic pixel with 0.1 fF from pix to col beside its MIM")
    netlist = NETLIST.replace("XCFB x col cap_cmim w=4u l=4u\n", "XCFB x col cap_cmim w=4u l=4u\nCPC col pix 1e-16\n")
    log = run_log(held(1.0, 0.3e-9), held(1.0, 1.05e-9))
    assert gain.main(list(write_case(tmp_path, log, netlist))) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["cfb_ff"]) == pytest.approx(24.74, rel=1e-5)
    assert float(lines["cg_ratio"]) == pytest.approx(24.74 / 24.64, rel=1e-5)


def test_mim_from_pix_to_col_fails(tmp_path, capsys):
    print("gain: extracted column with a cap_cmim on pix0")
    netlist = EXTRACTED.replace("Cw1 col pix0 8.557e-17", "X99 pix0 col cap_cmim l=4u w=4u")
    assert gain.main(list(write_case(tmp_path, run_log(0.7, 1.3), netlist))) == 1
    assert "from pix of pixel 0" in capsys.readouterr().err


def test_extracted_gain_against_the_mim_alone_reads_high(tmp_path, capsys):
    print("gain: extracted column, held levels 1/MIM apart read 4% high")
    log = run_log(held(1.0, 0.3e-9), held(1.0, 1.05e-9))
    assert gain.main(list(write_case(tmp_path, log, EXTRACTED))) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["cg_ratio"]) == pytest.approx((MIM + WIRING) / MIM, rel=1e-5)


def test_extracted_without_pixel_0_mim_fails(tmp_path, capsys):
    print("gain: extracted column without pixel 0's MIM")
    netlist = EXTRACTED.replace("X13 xpix0_xcore_x col cap_cmim l=4u w=4u\n", "")
    assert gain.main(list(write_case(tmp_path, run_log(0.7, 1.3), netlist))) == 1
    assert "found 0 cap_cmim" in capsys.readouterr().err


def test_extracted_garbled_wiring_fails(tmp_path, capsys):
    print("gain: extracted wiring capacitor with no number")
    netlist = EXTRACTED.replace("Cw41 col xpix0_xcore_x 8.764e-16", "Cw41 col xpix0_xcore_x 8.764e-1.6")
    assert gain.main(list(write_case(tmp_path, run_log(0.7, 1.3), netlist))) == 1
    assert "not a SPICE number" in capsys.readouterr().err


def test_netlist_without_pixel_capacitor_fails(tmp_path, capsys):
    print("gain: schematic with no cap_cmim in the pixel")
    netlist = NETLIST.replace("XCFB x col cap_cmim w=4u l=4u\n", "")
    assert gain.main(list(write_case(tmp_path, run_log(0.7, 1.3), netlist))) == 1
    assert "found 0 cap_cmim" in capsys.readouterr().err


def test_two_feedback_capacitors_fail(tmp_path, capsys):
    print("gain: pixel with two cap_cmim from x to col")
    netlist = NETLIST.replace("XCFB x col cap_cmim w=4u l=4u\n",
                              "XCFB x col cap_cmim w=4u l=4u\nXCEX col x cap_cmim w=5u l=5u\n")
    assert gain.main(list(write_case(tmp_path, run_log(0.7, 1.3), netlist))) == 1
    assert "found 2 cap_cmim" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    print("gain: no cells.spice")
    log_path = tmp_path / "run.log"
    log_path.write_text(run_log(0.7, 1.3))
    assert gain.main([str(log_path), str(tmp_path / "cells.spice")]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    print("gain: neither SIGNOFF_DIR nor files")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert gain.main([]) == 2
