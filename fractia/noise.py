# Output noise of the pixel and column

import math
import os
import sys

import numpy as np

from fractia import phases
from fractia.gain import MeasurementError, subcircuits

BOLTZMANN = 1.380649e-23
SAMPLE_SPACING_S = 1.4e-6
HOLD_SPACING_S = 27.2e-6
CAPS_NAME = "noise_caps.txt"
SPECTRUM_NAME = "noise_spectrum.txt"
TERMS_NAME = "noise_terms.txt"
HOLD_SPECTRUM_NAME = "noise_hold_spectrum.txt"
HOLD_TERMS_NAME = "noise_hold_terms.txt"
DARK_SPECTRUM_NAME = "noise_dark_spectrum.txt"
NETLIST_NAME = "cells.spice"
REQUIRED_KEYS = ("temperature_c", "cfb_effective", "c_island", "c1", "c2", "spectrum_gain", "dark_ratio")
INTEGRATING_COLUMN = "xint.xcol"


def read_caps(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no capacitance file at {path}")
    values = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise MeasurementError(f"{path} line {number} is not 'name value': {line.strip()!r}")
            try:
                values[words[0]] = float(words[1])
            except ValueError:
                raise MeasurementError(f"{path} line {number} has no number: {line.strip()!r}") from None
    missing = [key for key in REQUIRED_KEYS if key not in values]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    for key in REQUIRED_KEYS:
        if not math.isfinite(values[key]):
            raise MeasurementError(f"{key} in {path} is not finite")
    for key in ("cfb_effective", "c_island", "c1", "c2", "spectrum_gain", "dark_ratio"):
        if values[key] <= 0:
            raise MeasurementError(f"{key} in {path} must be positive, found {values[key]}")
    if not 5e-15 < values["cfb_effective"] < 1e-12 or not 5e-15 < values["c_island"] < 1e-12:
        raise MeasurementError(f"the capacitances in {path} are not in farads")
    if values["dark_ratio"] >= 1:
        raise MeasurementError(f"the dkr to column ratio in {path} must be Cdk over Cfb, under 1")
    if values["c_island"] <= values["cfb_effective"]:
        raise MeasurementError("the island capacitance must exceed Cfb, because it contains Cfb")
    return values


def read_spectrum(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no noise spectrum at {path}")
    try:
        data = np.loadtxt(path, skiprows=1, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != 2:
        raise MeasurementError(f"{path} must hold rows of 'frequency density', found shape {data.shape}")
    frequency, density = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    if np.any(np.diff(frequency) <= 0) or frequency[0] <= 0:
        raise MeasurementError(f"{path} has frequencies that are not positive and rising")
    if np.any(density < 0):
        raise MeasurementError(f"{path} holds a negative noise density")
    return frequency, density


def switch_roles(x, pix, sel):
    # name pixel 0's switches by gate and channel nets
    return {
        "feedback select": (sel, {pix, x}),
        "select": (sel, {"col"}),
        "reset": ("rst", {"col", x}),
    }


def find_switches(lines, roles, prefix):
    found = {}
    for role, (gate, channel) in roles.items():
        matches = []
        for line in lines:
            words = line.split()
            if len(words) > 5 and words[0].startswith("x") and words[5] == "sg13_hv_nmos" \
                    and words[2] == gate and channel <= {words[1], words[3]}:
                matches.append(prefix + words[0])
        if len(matches) != 1:
            raise MeasurementError(f"found {len(matches)} devices for pixel 0's {role} switch, expected one")
        found[role] = matches[0]
    return found


def selected_switches(path):
    # find pixel 0's three switches in the extracted column, or in the schematic pixel
    bodies = subcircuits(path)
    if "column" not in bodies:
        raise MeasurementError(f"{path} holds no column subcircuit")
    column = bodies["column"]
    if any("cap_cmim" in line.split() for line in column):
        return find_switches(column, switch_roles("xpix0_xcore_x", "pix0", "sel0"), "")
    if "pixel_core" not in bodies:
        raise MeasurementError(f"{path} holds neither a flat column nor pixel_core")
    return find_switches(bodies["pixel_core"], switch_roles("x", "pix", "sel"), "xpix0.xcore.")


def check_terms(path, switches=None):
    if not os.path.isfile(path):
        raise MeasurementError(f"no noise contributions at {path}")
    terms = {}
    with open(path) as handle:
        for line in handle:
            if not line.startswith("onoise_total"):
                continue
            name, _, value = line.partition("=")
            try:
                terms[name.strip()] = float(value)
            except ValueError:
                raise MeasurementError(f"{path} has no number in {line.strip()!r}") from None
    if "onoise_total" not in terms:
        raise MeasurementError(f"{path} holds no onoise_total")

    # fail on any device that adds negative or undefined noise
    bad = [name for name, value in terms.items() if not math.isfinite(value) or value < 0]
    if bad:
        raise MeasurementError(f"negative or undefined noise from {', '.join(sorted(bad)[:5])}")

    # take each selected switch's own total from the integrating column
    found = {}
    for role, device in (switches or {}).items():
        name = f"onoise_total_n.{INTEGRATING_COLUMN}.{device}.nsg13_hv_nmos"
        if name not in terms:
            raise MeasurementError(f"{path} lacks the {role} switch of pixel 0 ({device})")
        found[role] = terms[name]
    return found


def cds_variance(frequency, density, spacing=SAMPLE_SPACING_S):
    # weight the spectrum by the difference of two samples spacing apart
    split = 20.0 / spacing
    power = density ** 2
    variance = 0.0
    if frequency[0] < split:
        top = min(split, frequency[-1])
        fine = np.union1d(np.geomspace(frequency[0], top, 4000),
                          np.linspace(frequency[0], top, 8000))
        fine_power = np.exp(np.interp(np.log(fine), np.log(frequency), np.log(np.maximum(power, 1e-300))))
        weight = 4.0 * np.sin(np.pi * fine * spacing) ** 2
        variance += np.trapezoid(fine_power * weight, fine)

    # Use the mean weight of 2 above 20/spacing, where the log grid cannot follow the ripple.
    above = frequency >= split
    if np.count_nonzero(above) > 1:
        variance += 2.0 * np.trapezoid(power[above], frequency[above])
    if frequency[0] < split <= frequency[-1]:
        edge = np.exp(np.interp(np.log(split), np.log(frequency), np.log(np.maximum(power, 1e-300))))
        first = np.argmax(above)
        variance += (edge + power[first]) * (frequency[first] - split)
    return variance


def dark_spacing_s():
    # The unit runs in at most 192 of the 204 cycles, but the whole signal interval is taken, which overstates its white noise by 6% in power.
    return phases.signal_cycles() * phases.CLOCK_S


def noise_terms(caps, frequency, density, hold_frequency, hold_density, dark_frequency, dark_density):
    kelvin = caps["temperature_c"] + 273.15
    if kelvin <= 0:
        raise MeasurementError(f"temperature {caps['temperature_c']} C is below absolute zero")
    kt = BOLTZMANN * kelvin
    gain = caps["c1"] / caps["c2"]

    # amplifier noise, both samples
    amplifier = cds_variance(frequency, density) * caps["spectrum_gain"] ** 2

    # sample-and-hold amplifier while the level is held
    # The samp switch stores the amplifier's slow noise up to 27.2 us before the last decision, so weight the held spectrum as a difference and halve it, because the first sample is already in the kT/C term.
    hold = 0.5 * cds_variance(hold_frequency, hold_density, spacing=HOLD_SPACING_S)

    # dark unit at code 31
    # dkr carries the unit's noise charge over the signal interval, so its voltage is taken as a difference across the interval, and Cdk over Cfb carries it to the column.
    dark = cds_variance(dark_frequency, dark_density, spacing=dark_spacing_s()) \
        * (caps["dark_ratio"] * caps["spectrum_gain"]) ** 2

    # two frozen resets, each kT on the island carried onto Cfb
    reset = 2.0 * kt * caps["c_island"] / caps["cfb_effective"] ** 2 * gain ** 2

    # sample-and-hold samplings at the unity-feedback and track switches
    sample_hold = kt * (caps["c1"] + caps["c2"]) / caps["c2"] ** 2 + kt * caps["c1"] / caps["c2"] ** 2

    return {
        "amplifier": math.sqrt(amplifier),
        "hold": math.sqrt(hold),
        "reset": math.sqrt(reset),
        "sample_hold": math.sqrt(sample_hold),
        "dark": math.sqrt(dark),
        "output": math.sqrt(amplifier + hold + reset + sample_hold + dark),
        "output_dark_off": math.sqrt(amplifier + hold + reset + sample_hold),
    }


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = argv[0] if argv else os.environ.get("SIGNOFF_DIR")
    if not folder:
        print("noise: SIGNOFF_DIR is not set and no folder was given", file=sys.stderr)
        return 2

    # ngspice has no periodic noise analysis and its devices are silent in transient, so this is an estimate from .noise plus the sampled kT/C terms.
    print(f"noise: reading {folder}", file=sys.stderr)
    try:
        caps = read_caps(os.path.join(folder, CAPS_NAME))
        frequency, density = read_spectrum(os.path.join(folder, SPECTRUM_NAME))
        devices = selected_switches(os.path.join(folder, NETLIST_NAME))
        switches = check_terms(os.path.join(folder, TERMS_NAME), devices)
        hold_frequency, hold_density = read_spectrum(os.path.join(folder, HOLD_SPECTRUM_NAME))
        check_terms(os.path.join(folder, HOLD_TERMS_NAME))
        dark_frequency, dark_density = read_spectrum(os.path.join(folder, DARK_SPECTRUM_NAME))
        terms = noise_terms(caps, frequency, density, hold_frequency, hold_density, dark_frequency, dark_density)
    except MeasurementError as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    print(f"noise: Cfb {caps['cfb_effective'] * 1e15:.2f} fF, island {caps['c_island'] * 1e15:.2f} fF, "
          f"{caps['temperature_c']:.1f} C", file=sys.stderr)
    for role, value in switches.items():
        print(f"noise: {role} switch {devices[role]} adds {value * 1e6:.2f} uV rms, sign checked", file=sys.stderr)
    for name in ("amplifier", "hold", "reset", "sample_hold", "dark"):
        print(f"{name}_mv = {terms[name] * 1e3:.4g}")
    print(f"output_dark_off_mv = {terms['output_dark_off'] * 1e3:.4g}")
    print(f"output_mv = {terms['output'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
