# Column read-out model

import dataclasses
import json
import math

import numpy as np

from fractia import phases

BOLTZMANN = 1.380649e-23
ELECTRON = 1.602176634e-19
CLOCK_S = phases.CLOCK_S
RAMP_REST_V = 0.5
RAMP_STEP_V = 5e-3
CODES = 256
FULL_SWING_V = 1.2
INTEGRATE_S = phases.net_integration_s()
SIGNAL_S = phases.signal_cycles() * CLOCK_S
REFERENCE_S = phases.reference_cycles() * CLOCK_S
PEDESTAL_SWING_V = 0.1
COMPARATOR_LOW_V = 0.55
COMPARATOR_HIGH_V = 1.75


class ModelError(ValueError):
    pass


@dataclasses.dataclass
class Parameters:
    corner: str
    temperature_c: float
    cfb: float
    cin: float
    ctia_gain: float
    c1: float
    c2: float
    sh_node_cap: float
    sh_feedback_cap: float
    sh_gain: float
    sh_trip_v: float
    pedestal_v: float = 0.0
    comparator_lag_low_s: float = 0.0
    comparator_lag_high_s: float = 0.0
    amplifier_noise_v: float = 0.0
    hold_noise_v: float = 0.0
    integrate_s: float = INTEGRATE_S
    signal_s: float = SIGNAL_S
    reference_s: float = REFERENCE_S
    ctia_swing_v: list = dataclasses.field(default_factory=list)
    ctia_gain_curve: list = dataclasses.field(default_factory=list)
    sh_output_v: list = dataclasses.field(default_factory=list)
    sh_input_v: list = dataclasses.field(default_factory=list)
    source: str = ""

    def check(self):
        for name in ("cfb", "cin", "c1", "c2"):
            value = getattr(self, name)
            if not 1e-15 < value < 1e-11:
                raise ModelError(f"{name} is {value}, not a capacitance in farads")
        for name in ("sh_node_cap", "sh_feedback_cap"):
            value = getattr(self, name)
            if not 0 <= value < 1e-11:
                raise ModelError(f"{name} is {value}, not a capacitance in farads")
        for name in ("ctia_gain", "sh_gain"):
            if not getattr(self, name) > 1:
                raise ModelError(f"{name} must exceed 1, found {getattr(self, name)}")
        if not 0 <= self.reference_s < self.signal_s:
            raise ModelError("the reference window must be shorter than the signal's")
        if not self.integrate_s > 0:
            raise ModelError("the integration time must be positive")
        if len(self.ctia_swing_v) != len(self.ctia_gain_curve):
            raise ModelError("the CTIA swing and gain curves differ in length")
        if len(self.sh_output_v) != len(self.sh_input_v):
            raise ModelError("the sample-and-hold transfer curves differ in length")
        if self.ctia_swing_v and (len(self.ctia_swing_v) < 3 or np.any(np.diff(self.ctia_swing_v) <= 0)
                                  or min(self.ctia_gain_curve) <= 1):
            raise ModelError("the CTIA gain curve must rise in swing and stay above 1")
        if self.sh_output_v and (len(self.sh_output_v) < 3 or np.any(np.diff(self.sh_output_v) <= 0)
                                 or np.any(np.diff(self.sh_input_v) >= 0)):
            raise ModelError("the sample-and-hold transfer must be inverting and rise in output")
        return self

    def to_json(self):
        return json.dumps(dataclasses.asdict(self), indent=1)

    @classmethod
    def from_json(cls, text):
        try:
            values = json.loads(text)
        except json.JSONDecodeError as error:
            raise ModelError(f"parameters are not JSON: {error}") from None
        if not isinstance(values, dict):
            raise ModelError("parameters must be a JSON object")
        names = {field.name for field in dataclasses.fields(cls)}
        unknown = sorted(set(values) - names)
        if unknown:
            raise ModelError(f"unknown parameters: {', '.join(unknown)}")
        try:
            return cls(**values).check()
        except TypeError as error:
            raise ModelError(f"incomplete parameters: {error}") from None


def load(path):
    try:
        with open(path) as handle:
            return Parameters.from_json(handle.read())
    except OSError as error:
        raise ModelError(f"cannot read parameters: {error}") from None


# CTIA transfer
# vcol / Q = 1 / (Cfb + (Cin + Cfb) / A)

def ctia_gain(cfb, cin, gain):
    return 1.0 / cfb / (1.0 + (cin + cfb) / (gain * cfb))


def column_swing(charge, p):
    charge = np.asarray(charge, dtype=float)
    if not p.ctia_swing_v:
        return charge * ctia_gain(p.cfb, p.cin, p.ctia_gain)

    # integrate dQ = (Cfb + (Cin + Cfb) / A(v)) dv from the level after the reset pedestal
    swing = np.asarray(p.ctia_swing_v, dtype=float)
    gain = np.asarray(p.ctia_gain_curve, dtype=float)
    grid = np.linspace(PEDESTAL_SWING_V, max(swing[-1], PEDESTAL_SWING_V + FULL_SWING_V * 1.5), 2001)
    inverse = 1.0 / np.interp(grid, swing, gain)
    needed = p.cfb * (grid - grid[0]) + (p.cin + p.cfb) * np.concatenate(
        ([0.0], np.cumsum(0.5 * (inverse[1:] + inverse[:-1]) * np.diff(grid))))
    return np.interp(charge, needed, grid - grid[0], left=np.nan, right=np.nan)


# DDS transfer
# C2 (vout - V0) + Cgd (vout - trip) - (C1 + C2 + Cgd + Cg) (g - trip) = C1 (vsig - vrst)
# g - trip = -(vout - trip) / A2 for a linear amplifier

def dds_gain(c1, c2, node_cap, gain, feedback_cap=0.0):
    return (c1 / c2) / (1.0 + feedback_cap / c2 + (c1 + c2 + feedback_cap + node_cap) / (c2 * gain))


def held_level(difference, p):
    difference = np.asarray(difference, dtype=float)
    target = p.c1 / p.c2 * difference
    miller = p.sh_feedback_cap / p.c2
    spread = (p.c1 + p.c2 + p.sh_feedback_cap + p.sh_node_cap) / p.c2
    # solve the balance in closed form, or on the amplifier's DC transfer
    if not p.sh_output_v:
        k = miller + spread / p.sh_gain
        level = (RAMP_REST_V + k * p.sh_trip_v + target) / (1.0 + k)
        return level + p.pedestal_v
    output = np.asarray(p.sh_output_v, dtype=float)
    balance = ((output - RAMP_REST_V) + miller * (output - p.sh_trip_v)
               - spread * (np.asarray(p.sh_input_v, dtype=float) - p.sh_trip_v))
    return np.interp(target, balance, output, left=np.nan, right=np.nan) + p.pedestal_v


def held_output(photocurrent, p):
    # Subtract the reference sample as well, because light keeps integrating for the 0.6 us between
    # the second reset and track opening. The signal sample integrates from the first reset's release.
    photocurrent = np.asarray(photocurrent, dtype=float)
    signal = column_swing(photocurrent * p.signal_s, p)
    reference = column_swing(photocurrent * p.reference_s, p)
    return held_level(signal - reference, p)


def conversion_gain(p):
    # refer the small-signal gain to the photocurrent times the nominal integration time
    window = (p.signal_s - p.reference_s) / p.integrate_s
    hold = dds_gain(p.c1, p.c2, p.sh_node_cap, p.sh_gain, p.sh_feedback_cap)
    return ctia_gain(p.cfb, p.cin, p.ctia_gain) * hold * window


def two_point_ratio(p, low_a, high_a):
    if not high_a > low_a:
        raise ModelError("the high photocurrent must exceed the low one")
    levels = held_output([low_a, high_a], p)
    if not np.all(np.isfinite(levels)):
        raise ModelError("a photocurrent lies outside the model's transfer curves")
    return (levels[1] - levels[0]) / ((high_a - low_a) * p.integrate_s) * p.cfb


# single-slope converter

def ramp_crossing(level, p):
    # The comparator's delay and offset both act as a lag behind the ramp, taken at two levels.
    level = np.asarray(level, dtype=float)
    slope = (p.comparator_lag_high_s - p.comparator_lag_low_s) / (COMPARATOR_HIGH_V - COMPARATOR_LOW_V)
    lag = p.comparator_lag_low_s + slope * (level - COMPARATOR_LOW_V)
    return level + lag / CLOCK_S * RAMP_STEP_V


def code(level, p):
    level = np.asarray(level, dtype=float)
    if np.any(np.isnan(level)):
        raise ModelError("a held level is not a number")
    counts = np.floor((ramp_crossing(level, p) - RAMP_REST_V) / RAMP_STEP_V)
    return np.clip(counts, 0, CODES - 1).astype(int)


def transition_levels(p, points=40001):
    # find the photocurrent at each code edge on a fine grid of held levels
    full_scale = FULL_SWING_V * p.cfb / p.integrate_s
    current = np.linspace(0.0, 1.6 * full_scale, points)
    levels = held_output(current, p)
    valid = np.isfinite(levels)
    current, levels = current[valid], ramp_crossing(levels[valid], p)
    if len(levels) < 2 or np.any(np.diff(levels) <= 0):
        raise ModelError("the held level does not rise with light")
    codes = np.arange(1, CODES)
    edges = RAMP_REST_V + codes * RAMP_STEP_V
    if edges[-1] > levels[-1]:
        raise ModelError(f"the held level stops at {levels[-1]:.3f} V, below the last code edge")

    # Edges below the dark level are never crossed, because the pedestal and lag start the code above 0.
    reached = edges > levels[0]
    if np.count_nonzero(reached) < CODES // 2:
        raise ModelError(f"the dark level {levels[0]:.3f} V leaves fewer than half the codes")
    return codes[reached], np.interp(edges[reached], levels, current)


def linearity(p):
    # take INL against the line through the end edges
    codes, edges = transition_levels(p)
    step = (edges[-1] - edges[0]) / (len(edges) - 1)
    dnl = np.diff(edges) / step - 1.0
    inl = (edges - (edges[0] + step * np.arange(len(edges)))) / step
    return codes, edges, dnl, inl


# noise at the held output

def noise_terms(p):
    kt = BOLTZMANN * (p.temperature_c + 273.15)
    gain = p.c1 / p.c2

    # add the two frozen resets and the two sample-and-hold samplings to the .noise terms
    reset = 2.0 * kt * (p.cin + p.cfb) / p.cfb ** 2 * gain ** 2
    sample_hold = kt * (p.c1 + p.c2) / p.c2 ** 2 + kt * p.c1 / p.c2 ** 2
    terms = {
        "reset": math.sqrt(reset),
        "sample_hold": math.sqrt(sample_hold),
        "amplifier": p.amplifier_noise_v,
        "hold": p.hold_noise_v,
    }
    terms["output"] = math.sqrt(sum(value ** 2 for value in terms.values()))
    return terms


def photon_transfer(p, electrons, read_noise_v=None):
    electrons = np.asarray(electrons, dtype=float)
    if np.any(electrons < 0):
        raise ModelError("electron counts must not be negative")
    per_electron = conversion_gain(p) * ELECTRON
    read = noise_terms(p)["output"] if read_noise_v is None else read_noise_v
    signal = electrons * per_electron
    shot = np.sqrt(electrons) * per_electron
    quantization = RAMP_STEP_V / math.sqrt(12.0)
    total = np.sqrt(shot ** 2 + read ** 2 + quantization ** 2)
    return {
        "signal_v": signal,
        "shot_v": shot,
        "read_v": np.full_like(signal, read),
        "quantization_v": np.full_like(signal, quantization),
        "total_v": total,
        "snr_db": 20.0 * np.log10(np.maximum(signal, 1e-30) / total),
    }


def full_well(p):
    return FULL_SWING_V * p.cfb / ELECTRON


# dark-current compensation
# Each on-cycle puts the charge q = Cdk x dV(dkr) on the virtual ground against the photocurrent,
# so a code cancels N(code) q over the net integration.

def dark_charge(code, step_charge):
    return phases.dark_on_count(code) * step_charge


def compensated_current(code, step_charge, integrate_s=INTEGRATE_S):
    return dark_charge(code, step_charge) / integrate_s


def fit_step_charge(codes, currents, integrate_s=INTEGRATE_S):
    # least-squares charge per on-cycle through the origin, from measured compensated currents
    counts = np.array([phases.dark_on_count(code) for code in codes], dtype=float)
    currents = np.asarray(currents, dtype=float)
    if len(counts) != len(currents) or not np.any(counts > 0):
        raise ModelError("the fit needs at least one code with on-cycles and one current per code")
    if not np.all(np.isfinite(currents)):
        raise ModelError("a compensated current is not a number")
    charges = currents * integrate_s
    step = float(np.dot(counts, charges) / np.dot(counts, counts))
    if not step > 0:
        raise ModelError(f"the charge per on-cycle must be positive, found {step}")
    return step


def nearest_dark_code(dark_current, step_charge, integrate_s=INTEGRATE_S):
    # A code stands for code/32 of the unit running in every cycle of the net integration, and the
    # count rounding is left out, because at half the range codes 15 and 16 lie 3 on-cycles either side.
    full = phases.net_integration_cycles() * step_charge / integrate_s
    code = math.floor(phases.DARK_CODES * dark_current / full + 0.5)
    return int(min(max(code, 0), phases.DARK_CODES - 1))
