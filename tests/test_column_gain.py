# Tests of the drawn column's conversion gain measurement

import pytest

from fractia import column_gain

MIM = 1.5e-15 * 16 + 40e-18 * 16
WIRING = 0.5e-15 + 0.2e-15
NETLIST = """* column, extracted by Magic
.subckt column pix0 pix1 col sel0 sel1 rst vcn vbp vcp vdda vssa
X0 xpix1_xcore_x col cap_cmim l=4u w=4u
X1 xpix0_xcore_x col cap_cmim l=4u w=4u
X2 pix0 sel0 xpix0_xcore_x vssa sg13_hv_nmos w=0.5u l=0.5u
Cw0 col xpix0_xcore_x 5e-16
Cw1 xpix0_xcore_x col 0.2f
Cw2 col xpix1_xcore_x 9e-16
Cw3 xpix0_xcore_x vssa 3e-15
.ends column
"""


def run_log(start, end, photo=1e-9, extra=""):
    return (f"col_start_v         =  {start:.9e}\n"
            f"col_end_v           =  {end:.9e}\n"
            "cap_carea           =  1.500000e-15\n"
            f"photo_a = {photo}\nwindow_s = 10e-6\n" + extra)


def write_case(tmp_path, log, netlist=NETLIST):
    log_path = tmp_path / "run.log"
    netlist_path = tmp_path / "cells.spice"
    log_path.write_text(log)
    netlist_path.write_text(netlist)
    return str(log_path), str(netlist_path)


def end_level(fraction_gain):
    return 0.8 + fraction_gain * 1e-9 * 10e-6 / (MIM + WIRING)


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_feedback_takes_pixel_0_mim_and_its_wiring_only(tmp_path):
    print("column_gain: pixel 0's MIM and the two capacitors from its x to col, written in both orders")
    mim, wiring = column_gain.feedback_capacitance(write_case(tmp_path, "")[1], 1.5e-15)
    assert mim == pytest.approx(24.64e-15, rel=1e-9)
    assert wiring == pytest.approx(0.7e-15, rel=1e-9)


def test_schematic_takes_the_pixel_mim_without_wiring(tmp_path):
    print("column_gain: a schematic with Cfb inside pixel_core")
    schematic = """.subckt pixel_core gate pix col sel rst vcn vssa
XCFB x col cap_cmim w=4u l=4u
.ends pixel_core
.subckt column pix0 col sel0 rst vcn vbp vcp vdda vssa
XPIX0 pix0 col sel0 rst vcn vssa pixel
.ends column
"""
    mim, wiring = column_gain.feedback_capacitance(write_case(tmp_path, "", schematic)[1], 1.5e-15)
    assert mim == pytest.approx(24.64e-15, rel=1e-9)
    assert wiring == 0.0


def test_exact_gain_reads_one(tmp_path, capsys):
    print("column_gain: a step of exactly Q over Cfb")
    assert column_gain.main(list(write_case(tmp_path, run_log(0.8, end_level(1.0))))) == 0
    figures = figures_of(capsys)
    assert float(figures["cg_ratio"]) == pytest.approx(1.0, rel=1e-6)
    assert float(figures["cfb_mim_ff"]) == pytest.approx(24.64, rel=1e-5)
    assert float(figures["cfb_wiring_ff"]) == pytest.approx(0.7, rel=1e-5)


def test_half_gain_reads_half(tmp_path):
    print("column_gain: a step half as large")
    figures = column_gain.read_figures(write_case(tmp_path, run_log(0.8, end_level(0.5)))[0])
    assert column_gain.conversion_gain_ratio(figures, MIM + WIRING) == pytest.approx(0.5, rel=1e-6)


def test_swapped_levels_give_a_negative_ratio(tmp_path):
    print("column_gain: start and end swapped")
    figures = column_gain.read_figures(write_case(tmp_path, run_log(end_level(1.0), 0.8))[0])
    assert column_gain.conversion_gain_ratio(figures, MIM + WIRING) == pytest.approx(-1.0, rel=1e-6)


def test_missing_log_fails(tmp_path):
    print("column_gain: no run log")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(NETLIST)
    assert column_gain.main([str(tmp_path / "run.log"), str(netlist)]) == 1


def test_missing_figure_fails(tmp_path):
    print("column_gain: run log without col_end_v")
    log = run_log(0.8, 1.2).replace("col_end_v", "col_other_v")
    assert column_gain.main(list(write_case(tmp_path, log))) == 1


def test_garbled_figure_fails(tmp_path):
    print("column_gain: col_start_v is not a number")
    log = run_log(0.8, 1.2).replace("8.000000000e-01", "nan-ish")
    assert column_gain.main(list(write_case(tmp_path, log))) == 1


def test_zero_charge_fails(tmp_path):
    print("column_gain: no photocurrent")
    assert column_gain.main(list(write_case(tmp_path, run_log(0.8, 1.2, photo=0.0)))) == 1


def test_netlist_without_pixel_0_mim_fails(tmp_path):
    print("column_gain: the feedback MIM of pixel 0 is missing")
    netlist = NETLIST.replace("X1 xpix0_xcore_x col cap_cmim l=4u w=4u\n", "")
    assert column_gain.main(list(write_case(tmp_path, run_log(0.8, 1.2), netlist))) == 1


def test_netlist_without_column_fails(tmp_path):
    print("column_gain: no column subcircuit")
    netlist = NETLIST.replace(".subckt column", ".subckt other")
    assert column_gain.main(list(write_case(tmp_path, run_log(0.8, 1.2), netlist))) == 1
