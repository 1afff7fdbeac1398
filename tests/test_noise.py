# Tests of the output noise estimate

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fractia import noise

CASES = Path(__file__).parent / "cases"
CAPS = {"temperature_c": 85.0, "cfb_effective": 25e-15, "c_island": 62e-15,
        "c1": 200e-15, "c2": 200e-15, "spectrum_gain": 1.0, "dark_ratio": 0.6}
TERMS = """inoise_total = 2.1e-06
onoise_total = 3.0e-04
onoise_total_n.xheld.xcol.xpix0.xcore.xmfbsel.nsg13_hv_nmos = 0.0
onoise_total_n.xint.xcol.xpix0.xcore.xmin.nsg13_hv_nmos = 2.3e-04
onoise_total_n.xint.xcol.xpix0.xcore.xmfbsel.nsg13_hv_nmos = 4.3e-05
onoise_total_n.xint.xcol.xpix0.xcore.xmsel.nsg13_hv_nmos = 6.9e-06
onoise_total_n.xint.xcol.xpix0.xcore.xmrst.nsg13_hv_nmos = 1.6e-05
"""
SCHEMATIC = """.subckt column pix0 col sel0 rst vcn vbp vcp vdda vssa
XPIX0 pix0 col sel0 rst vcn vssa pixel
.ends column
.subckt pixel_core gate pix col sel rst vcn vssa
XMIN n1 gate vssa vssa sg13_hv_nmos w=2u l=1u
XMCAS n2 vcn n1 vssa sg13_hv_nmos w=1u l=1u
XMSEL col sel n2 vssa sg13_hv_nmos w=0.6u l=0.5u
XMFBSEL x sel pix vssa sg13_hv_nmos w=0.5u l=0.5u
XCFB x col cap_cmim w=4u l=4u
XMRST col rst x vssa sg13_hv_nmos w=0.3u l=0.45u
.ends pixel_core
"""
EXTRACTED = """.subckt column pix0 pix1 col sel0 sel1 rst vcn vbp vcp vdda vssa
X13 xpix0_xcore_x col cap_cmim l=4u w=4u
X29 xpix0_xcore_n1 pix0 vssa vssa sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=1u
X45 xpix0_xcore_x rst col vssa sg13_hv_nmos w=0.3u l=0.45u
X46 xpix1_xcore_x rst col vssa sg13_hv_nmos w=0.3u l=0.45u
X60 col sel0 xpix0_xcore_n2 vssa sg13_hv_nmos w=0.6u l=0.5u
X61 col sel1 xpix1_xcore_n2 vssa sg13_hv_nmos w=0.6u l=0.5u
X77 pix0 sel0 xpix0_xcore_x vssa sg13_hv_nmos
+ w=0.5u l=0.5u
X78 pix1 sel1 xpix1_xcore_x vssa sg13_hv_nmos w=0.5u l=0.5u
Cw41 col xpix0_xcore_x 8.764e-16
.ends column
"""
EXTRACTED_TERMS = """onoise_total = 3.0e-04
onoise_total_n.xint.xcol.x29.nsg13_hv_nmos = 2.3e-04
onoise_total_n.xint.xcol.x77.nsg13_hv_nmos = 4.3e-05
onoise_total_n.xint.xcol.x60.nsg13_hv_nmos = 6.9e-06
onoise_total_n.xint.xcol.x45.nsg13_hv_nmos = 1.6e-05
onoise_total_n.xint.xcol.x78.nsg13_hv_nmos = 0.0
"""


def write_spectrum(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency onoise_spectrum", comments=" ")


def run_folder(folder, caps=None, density=None, frequency=None, terms=TERMS, hold_density=None,
               hold_frequency=None, netlist=SCHEMATIC, dark_density=None, dark_frequency=None):
    caps = CAPS if caps is None else caps
    frequency = np.geomspace(100.0, 1e9, 141) if frequency is None else frequency
    density = np.full_like(frequency, 1e-15) if density is None else density
    hold_frequency = np.geomspace(100.0, 1e9, 141) if hold_frequency is None else hold_frequency
    hold_density = np.full_like(hold_frequency, 1e-15) if hold_density is None else hold_density
    dark_frequency = np.geomspace(100.0, 1e9, 141) if dark_frequency is None else dark_frequency
    dark_density = np.full_like(dark_frequency, 1e-15) if dark_density is None else dark_density
    (folder / noise.CAPS_NAME).write_text("".join(f"{key} {value!r}\n" for key, value in caps.items()))
    write_spectrum(folder / noise.SPECTRUM_NAME, frequency, density)
    write_spectrum(folder / noise.HOLD_SPECTRUM_NAME, hold_frequency, hold_density)
    write_spectrum(folder / noise.DARK_SPECTRUM_NAME, dark_frequency, dark_density)
    (folder / noise.TERMS_NAME).write_text(terms)
    (folder / noise.HOLD_TERMS_NAME).write_text("onoise_total = 1.0e-04\n")
    (folder / noise.NETLIST_NAME).write_text(netlist)
    return folder


def figures(capsys):
    values = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            values[name] = float(value)
    return values


def test_reset_and_sample_hold_terms(tmp_path, capsys):
    # kT at 358.15 K: sqrt(2 kT 62 fF) / 25 fF = 0.9904 mV, sqrt(kT 600 fF) / 200 fF = 0.2723 mV
    print("noise: sampled terms with a silent amplifier")
    assert noise.main([str(run_folder(tmp_path))]) == 0
    values = figures(capsys)
    assert values["reset_mv"] == pytest.approx(0.9904, rel=0.003)
    assert values["sample_hold_mv"] == pytest.approx(0.2723, rel=0.003)
    assert values["amplifier_mv"] < 1e-3
    assert values["output_mv"] == pytest.approx(math.hypot(0.9904, 0.2723), rel=0.003)


def test_white_noise_doubles_in_the_difference(tmp_path, capsys):
    # 10 nV/rtHz to 1 GHz in two uncorrelated samples: sqrt(2 x 1e-16 x 1e9) = 0.4472 mV
    print("noise: white amplifier noise")
    frequency = np.geomspace(100.0, 1e9, 141)
    assert noise.main([str(run_folder(tmp_path, density=np.full_like(frequency, 1e-8)))]) == 0
    assert figures(capsys)["amplifier_mv"] == pytest.approx(0.4472, rel=0.005)


def test_held_noise_is_taken_once(tmp_path, capsys):
    # 10 nV/rtHz to 1 GHz in one sample: sqrt(1e-16 x 1e9) = 0.3162 mV
    print("noise: white noise on the held output")
    frequency = np.geomspace(100.0, 1e9, 141)
    assert noise.main([str(run_folder(tmp_path, hold_density=np.full_like(frequency, 1e-8)))]) == 0
    values = figures(capsys)
    assert values["hold_mv"] == pytest.approx(0.3162, rel=0.005)
    assert values["amplifier_mv"] < 1e-3


def test_held_drift_is_stored_by_the_sampling(tmp_path, capsys):
    # 10 uV/rtHz from 10 to 100 Hz is 95 uV rms, but under 1 uV against samples 27.2 us apart.
    print("noise: slow drift on the held output")
    frequency = np.geomspace(10.0, 1e9, 161)
    density = np.where(frequency <= 100.0, 1e-5, 1e-15)
    folder = run_folder(tmp_path, hold_density=density, hold_frequency=frequency)
    assert noise.main([str(folder)]) == 0
    assert figures(capsys)["hold_mv"] < 1e-3


def test_white_dark_line_noise_is_taken_as_a_difference(tmp_path, capsys):
    # 10 nV/rtHz to 1 GHz on dkr, in two uncorrelated samples, times Cdk/Cfb = 0.6: 0.6 x 0.4472 = 0.2683 mV
    print("noise: white noise on dkr")
    frequency = np.geomspace(100.0, 1e9, 141)
    assert noise.main([str(run_folder(tmp_path, dark_density=np.full_like(frequency, 1e-8)))]) == 0
    values = figures(capsys)
    assert values["dark_mv"] == pytest.approx(0.2683, rel=0.005)
    assert values["amplifier_mv"] < 1e-3
    assert values["output_mv"] ** 2 == pytest.approx(values["output_dark_off_mv"] ** 2 + 0.2683 ** 2, rel=0.01)


def test_unit_current_noise_integrates_over_the_signal_interval(tmp_path, capsys):
    # 0.1 pA/rtHz into 0.5 pF for 20.4 us: sqrt(1e-26 x 20.4e-6 / 2) / 0.5 pF = 0.6387 mV on dkr, 0.3832 mV at 0.6
    print("noise: unit current noise integrated on dkr")
    frequency = np.geomspace(100.0, 1e9, 281)
    density = 1e-13 / (2 * np.pi * frequency * 0.5e-12)
    assert noise.main([str(run_folder(tmp_path, dark_density=density, dark_frequency=frequency))]) == 0
    assert figures(capsys)["dark_mv"] == pytest.approx(0.3832, rel=0.01)


def test_dark_ratio_scales_the_dark_term(tmp_path, capsys):
    print("noise: dkr term at two ratios")
    frequency = np.geomspace(100.0, 1e9, 141)
    found = []
    for ratio in (0.3, 0.6):
        folder = tmp_path / f"ratio{ratio}"
        folder.mkdir()
        caps = dict(CAPS, dark_ratio=ratio)
        assert noise.main([str(run_folder(folder, caps=caps, dark_density=np.full_like(frequency, 1e-8)))]) == 0
        found.append(figures(capsys)["dark_mv"])
    assert found[1] == pytest.approx(2 * found[0], rel=1e-3)


def test_dark_ratio_above_one_fails(tmp_path):
    print("noise: a dkr ratio that is not Cdk over Cfb")
    assert noise.main([str(run_folder(tmp_path, caps=dict(CAPS, dark_ratio=1.4)))]) == 1


def test_missing_dark_spectrum_fails(tmp_path):
    print("noise: no dkr spectrum")
    run_folder(tmp_path)
    (tmp_path / noise.DARK_SPECTRUM_NAME).unlink()
    assert noise.main([str(tmp_path)]) == 1


def test_negative_noise_in_hold_fails(tmp_path):
    print("noise: a held-output device with negative noise")
    run_folder(tmp_path)
    (tmp_path / noise.HOLD_TERMS_NAME).write_text(
        "onoise_total = 1.0e-04\nonoise_total_n.xshnetheld.xnet.xhldn.nsg13_hv_nmos = -2.0e-05\n")
    assert noise.main([str(tmp_path)]) == 1


def test_spectrum_gain_scales_the_amplifier_term(tmp_path, capsys):
    print("noise: spectrum taken at a node with gain 2 to the held output")
    frequency = np.geomspace(100.0, 1e9, 141)
    caps = dict(CAPS, spectrum_gain=2.0)
    assert noise.main([str(run_folder(tmp_path, caps=caps, density=np.full_like(frequency, 1e-8)))]) == 0
    assert figures(capsys)["amplifier_mv"] == pytest.approx(0.8944, rel=0.005)


def test_slow_drift_cancels_in_the_difference(tmp_path, capsys):
    # 1 uV/rtHz below 1 kHz is 30 uV rms, but under 1 uV after the difference of samples 1.4 us apart.
    print("noise: noise below 1 kHz only")
    frequency = np.geomspace(100.0, 1e9, 141)
    density = np.where(frequency <= 1e3, 1e-6, 1e-15)
    assert noise.main([str(run_folder(tmp_path, density=density))]) == 0
    assert figures(capsys)["amplifier_mv"] < 1e-3


def test_negative_switch_noise_fails(tmp_path):
    print("noise: a switch with negative noise")
    run_folder(tmp_path)
    shutil.copy(CASES / "noise_terms_negative_switch.txt", tmp_path / noise.TERMS_NAME)
    assert noise.main([str(tmp_path)]) == 1


def test_undefined_noise_fails(tmp_path):
    print("noise: a device with undefined noise")
    assert noise.main([str(run_folder(tmp_path, terms=TERMS.replace("6.9e-06", "nan")))]) == 1


def test_missing_switch_fails(tmp_path):
    print("noise: contributions without the reset switch")
    terms = "".join(line + "\n" for line in TERMS.splitlines() if "xmrst" not in line)
    assert noise.main([str(run_folder(tmp_path, terms=terms))]) == 1


def test_schematic_switches_are_found_by_their_nets(tmp_path):
    print("noise: pixel 0's switches in the schematic pixel")
    run_folder(tmp_path)
    devices = noise.selected_switches(str(tmp_path / noise.NETLIST_NAME))
    assert devices == {"feedback select": "xpix0.xcore.xmfbsel", "select": "xpix0.xcore.xmsel",
                       "reset": "xpix0.xcore.xmrst"}
    found = noise.check_terms(str(tmp_path / noise.TERMS_NAME), devices)
    assert found == {"feedback select": 4.3e-05, "select": 6.9e-06, "reset": 1.6e-05}


def test_extracted_switches_are_found_by_their_nets(tmp_path, capsys):
    print("noise: pixel 0's switches in the extracted column, beside pixel 1's")
    run_folder(tmp_path, terms=EXTRACTED_TERMS, netlist=EXTRACTED)
    devices = noise.selected_switches(str(tmp_path / noise.NETLIST_NAME))
    assert devices == {"feedback select": "x77", "select": "x60", "reset": "x45"}
    found = noise.check_terms(str(tmp_path / noise.TERMS_NAME), devices)
    assert found == {"feedback select": 4.3e-05, "select": 6.9e-06, "reset": 1.6e-05}
    assert noise.main([str(tmp_path)]) == 0
    assert "feedback select switch x77 adds 43.00 uV" in capsys.readouterr().err


def test_extracted_negative_switch_noise_fails(tmp_path):
    print("noise: the extracted feedback select with negative noise")
    terms = EXTRACTED_TERMS.replace("x77.nsg13_hv_nmos = 4.3e-05", "x77.nsg13_hv_nmos = -4.3e-05")
    assert noise.main([str(run_folder(tmp_path, terms=terms, netlist=EXTRACTED))]) == 1


def test_extracted_switch_without_a_term_fails(tmp_path, capsys):
    print("noise: the extracted reset switch has no contribution")
    terms = EXTRACTED_TERMS.replace("onoise_total_n.xint.xcol.x45.nsg13_hv_nmos = 1.6e-05\n", "")
    assert noise.main([str(run_folder(tmp_path, terms=terms, netlist=EXTRACTED))]) == 1
    assert "lacks the reset switch" in capsys.readouterr().err


def test_extracted_column_without_its_feedback_select_fails(tmp_path, capsys):
    print("noise: the extracted column has no device from pix0 to x")
    netlist = EXTRACTED.replace("X77 pix0 sel0 xpix0_xcore_x", "X77 pix0 sel0 xpix0_xcore_n2")
    assert noise.main([str(run_folder(tmp_path, terms=EXTRACTED_TERMS, netlist=netlist))]) == 1
    assert "found 0 devices for pixel 0's feedback select" in capsys.readouterr().err


def test_missing_netlist_fails(tmp_path, capsys):
    print("noise: run folder without cells.spice")
    run_folder(tmp_path)
    (tmp_path / noise.NETLIST_NAME).unlink()
    assert noise.main([str(tmp_path)]) == 1
    assert "no netlist" in capsys.readouterr().err


def test_garbled_caps_fail(tmp_path):
    print("noise: garbled capacitance file")
    run_folder(tmp_path)
    shutil.copy(CASES / "noise_caps_garbled.txt", tmp_path / noise.CAPS_NAME)
    assert noise.main([str(tmp_path)]) == 1


def test_caps_in_femtofarads_fail(tmp_path):
    print("noise: capacitances written in fF")
    caps = dict(CAPS, cfb_effective=25.0, c_island=62.0)
    assert noise.main([str(run_folder(tmp_path, caps=caps))]) == 1


def test_missing_key_fails(tmp_path):
    print("noise: capacitance file without c_island")
    caps = {key: value for key, value in CAPS.items() if key != "c_island"}
    assert noise.main([str(run_folder(tmp_path, caps=caps))]) == 1


def test_missing_files_fail(tmp_path):
    print("noise: empty run folder")
    assert noise.main([str(tmp_path)]) == 1


def test_short_spectrum_fails(tmp_path):
    print("noise: spectrum of three points")
    frequency = np.array([1e3, 1e4, 1e5])
    assert noise.main([str(run_folder(tmp_path, frequency=frequency, density=np.ones(3) * 1e-8))]) == 1
