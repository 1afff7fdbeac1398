# Tests of the output noise estimate

import math
import shutil
from pathlib import Path

import numpy as np
import pytest

from fractia import noise

CASES = Path(__file__).parent / "cases"
CAPS = {"temperature_c": 85.0, "cfb_effective": 25e-15, "c_island": 62e-15,
        "c1": 200e-15, "c2": 200e-15, "spectrum_gain": 1.0}
TERMS = """inoise_total = 2.1e-06
onoise_total = 3.0e-04
onoise_total_n.xcol.xpix0.xcore.xmin.nsg13_hv_nmos = 2.3e-04
onoise_total_n.xcol.xpix0.xcore.xmfbsel.nsg13_hv_nmos = 4.3e-05
onoise_total_n.xcol.xpix0.xcore.xmsel.nsg13_hv_nmos = 6.9e-06
onoise_total_n.xcol.xpix0.xcore.xmrst.nsg13_hv_nmos = 1.6e-05
"""


def write_spectrum(path, frequency, density):
    np.savetxt(path, np.column_stack([frequency, density]), header="frequency onoise_spectrum", comments=" ")


def run_folder(folder, caps=None, density=None, frequency=None, terms=TERMS, hold_density=None,
               hold_frequency=None):
    caps = CAPS if caps is None else caps
    frequency = np.geomspace(100.0, 1e9, 141) if frequency is None else frequency
    density = np.full_like(frequency, 1e-15) if density is None else density
    hold_frequency = np.geomspace(100.0, 1e9, 141) if hold_frequency is None else hold_frequency
    hold_density = np.full_like(hold_frequency, 1e-15) if hold_density is None else hold_density
    (folder / noise.CAPS_NAME).write_text("".join(f"{key} {value!r}\n" for key, value in caps.items()))
    write_spectrum(folder / noise.SPECTRUM_NAME, frequency, density)
    write_spectrum(folder / noise.HOLD_SPECTRUM_NAME, hold_frequency, hold_density)
    (folder / noise.TERMS_NAME).write_text(terms)
    (folder / noise.HOLD_TERMS_NAME).write_text("onoise_total = 1.0e-04\n")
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
