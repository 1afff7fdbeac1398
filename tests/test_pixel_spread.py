# Tests of the pixel gain spread measurement

import math
import statistics

import pytest

from fractia import pixel_spread

AREA = 1.5e-15
MIM = 1.5e-15 * 16 + 40e-18 * 16
X_WIRING = 0.6e-15
PIX_WIRING = 0.1e-15
CFB = MIM + X_WIRING + PIX_WIRING
CHARGE = 4e-9 * 3e-6


def extracted_netlist(extra_x_wiring=None):
    # Write the x to col capacitors in both orders, as Magic does.
    extra_x_wiring = extra_x_wiring or {}
    lines = ["* column, extracted by Magic",
             ".subckt column " + " ".join(f"pix{row}" for row in range(16)) + " col rst vcn vbp vcp vdda vssa"]
    for row in range(16):
        x = f"xpix{row}_xcore_x"
        lines.append(f"XC{row} {x} col cap_cmim l=4u w=4u")
        first, second = (x, "col") if row % 2 else ("col", x)
        lines.append(f"Cx{row} {first} {second} {X_WIRING + extra_x_wiring.get(row, 0.0):.6e}")
        lines.append(f"Cp{row} col pix{row} 0.1f")
        lines.append(f"Cv{row} {x} vssa 1.3f")
    lines.append("XCD col col cap_cmim l=4u w=4u")
    lines.append(".ends column")
    return "\n".join(lines) + "\n"


def run_log(gains, extra=""):
    text = ""
    for row, fraction in enumerate(gains):
        text += f"col_start_{row}         =  {0.9:.9e}\n"
        text += f"col_end_{row}           =  {0.9 + fraction * CHARGE / CFB:.9e}\n"
    return text + "cap_carea           =  1.500000e-15\nphoto_a = 4e-9\nwindow_s = 3e-6\n" + extra


def write_case(tmp_path, log, netlist=None):
    log_path = tmp_path / "run.log"
    netlist_path = tmp_path / "cells.spice"
    log_path.write_text(log)
    netlist_path.write_text(extracted_netlist() if netlist is None else netlist)
    return [str(log_path), str(netlist_path)]


def figures_of(capsys):
    return dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)


def test_feedback_takes_mim_and_wiring_from_x_and_pix(tmp_path):
    print("pixel_spread: each row's MIM, its x to col wiring in either order and its pix to col wiring")
    feedback = pixel_spread.pixel_feedback(write_case(tmp_path, "")[1], AREA)
    assert len(feedback) == 16
    assert feedback == pytest.approx([CFB] * 16, rel=1e-9)
    assert CFB == pytest.approx(25.34e-15, rel=1e-9)


def test_feedback_follows_one_wider_row(tmp_path):
    print("pixel_spread: 0.3 fF more wiring on row 5 only")
    netlist = extracted_netlist({5: 0.3e-15})
    feedback = pixel_spread.pixel_feedback(write_case(tmp_path, "", netlist)[1], AREA)
    assert feedback[5] == pytest.approx(CFB + 0.3e-15, rel=1e-9)
    assert feedback[4] == pytest.approx(CFB, rel=1e-9)


def test_schematic_gives_every_row_the_pixel_mim(tmp_path):
    print("pixel_spread: a schematic with Cfb inside pixel_core")
    schematic = """.subckt pixel_core gate pix col sel rst vcn vssa
XCFB x col cap_cmim w=4u l=4u
.ends pixel_core
.subckt column pix0 col sel0 rst vcn vbp vcp vdda vssa
XPIX0 pix0 col sel0 rst vcn vssa pixel
.ends column
"""
    feedback = pixel_spread.pixel_feedback(write_case(tmp_path, "", schematic)[1], AREA)
    assert feedback == pytest.approx([MIM] * 16, rel=1e-9)


def test_equal_pixels_read_one_and_no_spread(tmp_path, capsys):
    print("pixel_spread: 16 steps of exactly Q over Cfb")
    assert pixel_spread.main(write_case(tmp_path, run_log([1.0] * 16))) == 0
    figures = figures_of(capsys)
    for row in range(16):
        assert float(figures[f"cg_ratio_{row}"]) == pytest.approx(1.0, rel=1e-6)
        assert float(figures[f"cfb_ff_{row}"]) == pytest.approx(25.34, rel=1e-5)
    assert abs(float(figures["spread_pct"])) < 1e-4
    assert abs(float(figures["sigma_pct"])) < 1e-4


def test_one_low_pixel_gives_its_spread(tmp_path, capsys):
    print("pixel_spread: row 9 one percent low")
    gains = [1.0] * 16
    gains[9] = 0.99
    assert pixel_spread.main(write_case(tmp_path, run_log(gains))) == 0
    figures = figures_of(capsys)
    assert float(figures["spread_pct"]) == pytest.approx(1.0 / (1 - 0.01 / 16), rel=1e-3)
    assert figures["lowest_row"] == "9"


def test_half_step_reads_half_and_a_wide_spread(tmp_path):
    print("pixel_spread: row 2 with half its step")
    gains = [1.0] * 16
    gains[2] = 0.5
    figures = pixel_spread.read_figures(write_case(tmp_path, run_log(gains))[0])
    conversion = pixel_spread.conversion_gains(figures)
    assert conversion[2] * CFB == pytest.approx(0.5, rel=1e-6)
    assert conversion[3] * CFB == pytest.approx(1.0, rel=1e-6)
    width, highest, lowest = pixel_spread.spread(conversion)
    assert width == pytest.approx(0.5 / (15.5 / 16), rel=1e-6)
    assert lowest == 2


def test_counted_strap_still_spreads(tmp_path, capsys):
    print("pixel_spread: 0.3 fF more on row 6, counted in its Cfb and lowering its step")
    gains = [1.0] * 16
    gains[6] = CFB / (CFB + 0.3e-15)
    netlist = extracted_netlist({6: 0.3e-15})
    assert pixel_spread.main(write_case(tmp_path, run_log(gains), netlist)) == 0
    figures = figures_of(capsys)
    assert float(figures["cg_ratio_6"]) == pytest.approx(1.0, rel=1e-6)
    assert float(figures["spread_pct"]) == pytest.approx(100 * (1 - gains[6]) / (1 - (1 - gains[6]) / 16), rel=1e-3)
    assert figures["lowest_row"] == "6"


@pytest.mark.parametrize("high, low", [(3, 12), (12, 3)])
def test_worst_pair_is_found_in_either_order(high, low):
    print(f"pixel_spread: highest row {high}, lowest row {low}")
    ratios = [1.0] * 16
    ratios[high] = 1.002
    ratios[low] = 0.997
    width, highest, lowest = pixel_spread.spread(ratios)
    assert (highest, lowest) == (high, low)
    assert width == pytest.approx(0.005 / statistics.fmean(ratios), rel=1e-9)


def test_sigma_of_two_levels():
    print("pixel_spread: eight rows 0.2% high and eight 0.2% low")
    ratios = [1.002] * 8 + [0.998] * 8
    assert pixel_spread.sigma(ratios) == pytest.approx(0.002 * math.sqrt(16 / 15), rel=1e-6)


def test_swapped_levels_fail(tmp_path):
    print("pixel_spread: every start and end swapped")
    log = run_log([1.0] * 16).replace("col_start", "col_tmp").replace("col_end", "col_start").replace(
        "col_tmp", "col_end")
    assert pixel_spread.main(write_case(tmp_path, log)) == 1


def test_missing_log_fails(tmp_path):
    print("pixel_spread: no run log")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(extracted_netlist())
    assert pixel_spread.main([str(tmp_path / "run.log"), str(netlist)]) == 1


def test_missing_row_fails(tmp_path):
    print("pixel_spread: run log without col_end_7")
    log = run_log([1.0] * 16).replace("col_end_7 ", "col_other_7 ")
    assert pixel_spread.main(write_case(tmp_path, log)) == 1


def test_garbled_figure_fails(tmp_path):
    print("pixel_spread: col_start_4 is not a number")
    log = run_log([1.0] * 16).replace("col_start_4         =  9.000000000e-01", "col_start_4 = nan-ish")
    assert pixel_spread.main(write_case(tmp_path, log)) == 1


def test_zero_charge_fails(tmp_path):
    print("pixel_spread: no photocurrent")
    log = run_log([1.0] * 16).replace("photo_a = 4e-9", "photo_a = 0")
    assert pixel_spread.main(write_case(tmp_path, log)) == 1


def test_netlist_without_one_mim_fails(tmp_path):
    print("pixel_spread: the feedback MIM of row 11 is missing")
    netlist = extracted_netlist().replace("XC11 xpix11_xcore_x col cap_cmim l=4u w=4u\n", "")
    assert pixel_spread.main(write_case(tmp_path, run_log([1.0] * 16), netlist)) == 1


def test_netlist_without_column_fails(tmp_path):
    print("pixel_spread: no column subcircuit")
    netlist = extracted_netlist().replace(".subckt column", ".subckt other")
    assert pixel_spread.main(write_case(tmp_path, run_log([1.0] * 16), netlist)) == 1
