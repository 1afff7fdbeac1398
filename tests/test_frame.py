# Tests of the frame bench's code error

import pytest

from fractia import frame

NETLIST = """* column, extracted
.subckt column pix0 pix1 col sel0 sel1 rst vcn vbp vcp vdda vssa
X6 xpix1_xcore_x col cap_cmim l=4u w=4u
X13 xpix0_xcore_x col cap_cmim l=4u w=4u
X77 pix0 sel0 xpix0_xcore_x vssa sg13_hv_nmos w=0.5u l=0.5u
Cw41 col xpix0_xcore_x 8.764e-16
Cw1 pix0 col 8.557e-17
Cw3 pix0 vssa 2.1e-16
Cw62 col xpix1_xcore_x
+ 6.8241e-16
Cw530 vssa xpix0_xcore_x 9.0295e-16
.ends column
"""
SCHEMATIC = """* cells
.subckt column pix0 col sel0 rst vcn vbp vcp vdda vssa
XPIX0 pix0 col sel0 rst vcn vssa pixel
.ends column
.subckt pixel_core gate pix col sel rst vcn vssa
XCFB x col cap_cmim w=4u l=4u
.ends pixel_core
"""

# 0.9 nA over 19.8 us is 17.82 fC: 139.208 steps of 5 mV on 25.60197 fF, 140.745 on 25.32241 fF, 144.643 on 24.64 fF
IDEAL_ROW0 = 17.82e-15 / 25.60197e-15 / 5e-3
IDEAL_ROW1 = 17.82e-15 / 25.32241e-15 / 5e-3


def run_log(row0, row1, light="9.000000e-10", vout_leave="1.360000e-06", col_leave="1.810000e-06"):
    # the deck prints each scalar as name = value
    return ("held0 = 1.205e+00\nheld1 = 1.211e+00\n"
            f"row0_code = {row0:.6e}\nrow1_code = {row1:.6e}\n"
            f"i_light = {light}\ncap_carea = 1.500000e-15\n"
            f"pd_fall_s = 1.000500e-06\nvout_leave_s = {vout_leave}\ncol_leave_s = {col_leave}\n"
            "bias_leave_s = 1.740500e-06\n")


def write_case(tmp_path, log, netlist=NETLIST):
    log_path = tmp_path / "run.log"
    netlist_path = tmp_path / "cells.spice"
    log_path.write_text(log)
    netlist_path.write_text(netlist)
    return [str(log_path), str(netlist_path)]


def figures_of(capsys):
    return {name: float(value) for name, value in
            (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}


def test_ideal_codes_use_each_row_own_extracted_cfb(tmp_path, capsys):
    print("frame: exact codes on pixels 0 and 1 with their own wiring from x and pix")
    assert frame.main(write_case(tmp_path, run_log(IDEAL_ROW0, IDEAL_ROW1))) == 0
    figures = figures_of(capsys)
    assert figures["ideal_code"] == pytest.approx(139.208, rel=1e-5)
    assert figures["ideal_row1_code"] == pytest.approx(140.745, rel=1e-5)
    assert figures["cfb_ff"] == pytest.approx(25.60197, rel=1e-5)
    assert figures["cfb_mim_ff"] == pytest.approx(24.64, rel=1e-5)
    assert figures["cfb_wiring_ff"] == pytest.approx(0.96197, rel=1e-5)
    assert figures["cfb_row1_ff"] == pytest.approx(25.32241, rel=1e-5)
    assert figures["code_error_pct"] < 1e-3


def test_worse_row_is_taken_in_both_orders(tmp_path, capsys):
    print("frame: row 0 off by 5%, then row 1 off by 3%")
    assert frame.main(write_case(tmp_path, run_log(IDEAL_ROW0 * 0.95, IDEAL_ROW1 * 1.01))) == 0
    assert figures_of(capsys)["code_error_pct"] == pytest.approx(5.0, rel=1e-4)
    assert frame.main(write_case(tmp_path, run_log(IDEAL_ROW0 * 1.01, IDEAL_ROW1 * 1.03))) == 0
    assert figures_of(capsys)["code_error_pct"] == pytest.approx(3.0, rel=1e-4)


def test_doubled_codes_read_100_pct(tmp_path, capsys):
    print("frame: codes twice the charge over Cfb")
    assert frame.main(write_case(tmp_path, run_log(2 * IDEAL_ROW0, 2 * IDEAL_ROW1))) == 0
    assert figures_of(capsys)["code_error_pct"] == pytest.approx(100.0, rel=1e-4)


def test_schematic_cfb_is_the_mim_alone(tmp_path, capsys):
    print("frame: schematic pixel, 144.643 steps on 24.64 fF")
    assert frame.main(write_case(tmp_path, run_log(144.643, 144.643), SCHEMATIC)) == 0
    figures = figures_of(capsys)
    assert figures["cfb_ff"] == pytest.approx(24.64, rel=1e-5)
    assert figures["cfb_wiring_ff"] == 0.0
    assert figures["code_error_pct"] < 1e-3


def test_codes_of_a_20_us_integration_read_1_pct_high(tmp_path, capsys):
    print("frame: codes of 0.9 nA over 20 us against the 198-cycle integration")
    assert frame.main(write_case(tmp_path, run_log(IDEAL_ROW0 * 200 / 198, IDEAL_ROW1 * 200 / 198))) == 0
    assert figures_of(capsys)["code_error_pct"] == pytest.approx(100 * 2 / 198, rel=1e-4)


def test_missing_log_fails(tmp_path, capsys):
    print("frame: no run.log")
    paths = write_case(tmp_path, "")
    (tmp_path / "run.log").unlink()
    assert frame.main(paths) == 1
    assert "no simulation log" in capsys.readouterr().err


def test_missing_code_fails(tmp_path, capsys):
    print("frame: run.log without row1_code, as after a run that stopped early")
    log = run_log(141, 142).replace("row1_code", "row1_cod")
    assert frame.main(write_case(tmp_path, log)) == 1
    assert "lacks row1_code" in capsys.readouterr().err


def test_garbled_light_fails(tmp_path, capsys):
    print("frame: i_light is not a number")
    assert frame.main(write_case(tmp_path, run_log(141, 142, light="9.0e-10A"))) == 1
    assert "not a number" in capsys.readouterr().err


def test_dark_run_fails(tmp_path, capsys):
    print("frame: no light")
    assert frame.main(write_case(tmp_path, run_log(141, 142, light="0.0"))) == 1
    assert "not positive" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    print("frame: no cells.spice")
    paths = write_case(tmp_path, run_log(141, 142))
    (tmp_path / "cells.spice").unlink()
    assert frame.main(paths) == 1
    assert "no netlist" in capsys.readouterr().err


def test_pixel_1_without_its_mim_fails(tmp_path, capsys):
    print("frame: extracted column without pixel 1's MIM")
    netlist = NETLIST.replace("X6 xpix1_xcore_x col cap_cmim l=4u w=4u\n", "")
    assert frame.main(write_case(tmp_path, run_log(141, 142), netlist)) == 1
    assert "pixel 1" in capsys.readouterr().err


def test_no_folder_fails(monkeypatch):
    print("frame: neither SIGNOFF_DIR nor files")
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert frame.main([]) == 2


def test_wake_is_the_later_of_vout_and_column(tmp_path, capsys):
    print("frame: VOUT settles 0.3595 us and the column 0.8095 us after PD falls")
    assert frame.main(write_case(tmp_path, run_log(141, 142))) == 0
    figures = figures_of(capsys)
    assert figures["vout_wake_us"] == pytest.approx(0.3595, rel=1e-6)
    assert figures["col_wake_us"] == pytest.approx(0.8095, rel=1e-6)
    assert figures["bias_settle_us"] == pytest.approx(0.74, rel=1e-6)
    assert figures["wake_us"] == pytest.approx(0.8095, rel=1e-6)


def test_wake_takes_vout_when_it_is_later(tmp_path, capsys):
    print("frame: VOUT settles 2.5 us and the column 0.8095 us after PD falls")
    log = run_log(141, 142, vout_leave="3.500500e-06")
    assert frame.main(write_case(tmp_path, log)) == 0
    assert figures_of(capsys)["wake_us"] == pytest.approx(2.5, rel=1e-6)


def test_wake_of_a_column_that_never_left_its_band(tmp_path, capsys):
    print("frame: column settled at PD's fall, VOUT 0.3595 us later")
    log = run_log(141, 142, col_leave="1.000500e-06")
    assert frame.main(write_case(tmp_path, log)) == 0
    figures = figures_of(capsys)
    assert figures["col_wake_us"] == 0.0
    assert figures["wake_us"] == pytest.approx(0.3595, rel=1e-6)


def test_missing_column_departure_fails(tmp_path, capsys):
    print("frame: run.log without col_leave_s")
    log = run_log(141, 142).replace("col_leave_s", "col_leave")
    assert frame.main(write_case(tmp_path, log)) == 1
    assert "lacks col_leave_s" in capsys.readouterr().err


def test_departure_before_pd_falls_fails(tmp_path, capsys):
    print("frame: VOUT's departure placed before PD falls, as with swapped edges")
    log = run_log(141, 142, vout_leave="5.000000e-07")
    assert frame.main(write_case(tmp_path, log)) == 1
    assert "not after PD falls" in capsys.readouterr().err


def test_garbled_departure_fails(tmp_path, capsys):
    print("frame: col_leave_s is not a number")
    assert frame.main(write_case(tmp_path, run_log(141, 142, col_leave="nan"))) == 1
    assert "not after PD falls" in capsys.readouterr().err
