# Dark-current compensation figures

import os
import re
import sys

from fractia import model
from fractia.gain import LOG_NAME, MeasurementError, read_figures

FIGURES = ("light_high_a", "light_low_a", "held_d0_v", "held_d0_low_v", "held_d1_v",
           "held_d16_v", "held_d31_v", "idle_start_v", "idle_max_v", "idle_min_v",
           "idle_sample_v", "top_v", "top_vdda_v", "residual_light_a", "light_residual_a",
           "held_residual_v", "rest_residual_v")
CODES = (0, 1, 16, 31)
FAILURE = re.compile(r"^\s*(?:meas\b.*\bfailed!|Error\b)", re.IGNORECASE)


def check_log(path):
    # A failed meas keeps its old value, so any failure voids the run.
    with open(path) as log:
        for number, line in enumerate(log, 1):
            if FAILURE.match(line):
                raise MeasurementError(f"{path} line {number}: {line.strip()}")


def volts_per_na(figures):
    swing = figures["held_d0_v"] - figures["held_d0_low_v"]
    light = (figures["light_high_a"] - figures["light_low_a"]) * 1e9
    if light <= 0:
        raise MeasurementError("the high light is not above the low light")
    if swing <= 0:
        raise MeasurementError("the held level does not rise with light")
    return swing / light


def code_steps(figures):
    # mean step per code between neighbouring measured codes, in mV
    held = [figures[f"held_d{code}_v"] for code in CODES]
    return [(held[index] - held[index + 1]) * 1000 / (CODES[index + 1] - CODES[index])
            for index in range(len(CODES) - 1)]


def spread_pct(steps):
    # A negative mean still gives a spread, so that a reversed path reaches the step rows.
    mean = sum(steps) / len(steps)
    if mean == 0:
        raise MeasurementError("the mean code step is zero")
    return max(abs(step - mean) for step in steps) / abs(mean) * 100


def idle_mv(figures):
    start = figures["idle_start_v"]
    levels = (figures["idle_max_v"], figures["idle_min_v"], figures["idle_sample_v"])
    return max(abs(level - start) for level in levels) * 1000


def check_residual_light(figures):
    # The residual row must have run with the light that the deck computed.
    wanted = abs(figures["residual_light_a"])
    used = abs(figures["light_residual_a"])
    if wanted == 0 or abs(used - wanted) > 0.01 * wanted:
        raise MeasurementError(f"the residual row ran with {used:.4g} A, not {wanted:.4g} A")


def compensated_na(figures, per_na):
    # equivalent photocurrent that each measured code cancels
    return {code: (figures["held_d0_v"] - figures[f"held_d{code}_v"]) / per_na for code in CODES}


def model_fit(currents_na):
    # charge per on-cycle through the transistor points, and the worst point against the fitted model
    codes = sorted(currents_na)
    try:
        step = model.fit_step_charge(codes, [currents_na[code] * 1e-9 for code in codes])
    except model.ModelError as error:
        raise MeasurementError(str(error)) from None
    full = model.compensated_current(CODES[-1], step) * 1e9
    error = max(abs(currents_na[code] - model.compensated_current(code, step) * 1e9) for code in codes)
    return step, error / full * 100


def summary(figures):
    per_na = volts_per_na(figures)
    check_residual_light(figures)
    steps = code_steps(figures)
    mean = sum(steps) / len(steps)
    spread = spread_pct(steps)
    residual_mv = (figures["held_residual_v"] - figures["rest_residual_v"]) * 1000
    currents = compensated_na(figures, per_na)
    results = {
        "volts_per_na": per_na,
        "range_na": (figures["held_d0_v"] - figures["held_d31_v"]) / per_na,
        "step_0_1_mv": steps[0],
        "step_1_16_mv": steps[1],
        "step_16_31_mv": steps[2],
        "step_min_mv": min(steps),
        "code_step_mv": mean,
        "step_spread_pct": spread,
        "residual_mv": residual_mv,
        "residual_steps": residual_mv / mean,
        "idle_mv": idle_mv(figures),
        "headroom_v": figures["top_vdda_v"] - figures["top_v"],
        "compensated_1_na": currents[1],
        "compensated_16_na": currents[16],
    }

    # Fit the model only to a path that compensates, so that a reversed path still reaches the rows.
    if min(steps) > 0:
        step, error = model_fit(currents)
        results["step_charge_ac"] = step * 1e18
        results["model_error_pct"] = error
    return results


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    folder = os.environ.get("SIGNOFF_DIR")
    if len(argv) == 1:
        log_path = argv[0]
    elif not argv and folder:
        log_path = os.path.join(folder, LOG_NAME)
    else:
        print("usage: python3 -m fractia.dark [RUN.LOG], or set SIGNOFF_DIR", file=sys.stderr)
        return 2

    print(f"dark: reading {log_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path, FIGURES)
        check_log(log_path)
        results = summary(figures)
    except MeasurementError as error:
        print(f"dark: {error}", file=sys.stderr)
        return 1

    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
