# Linear swing of the column

import os
import sys

import numpy as np

WAVEFORM_NAME = "linearity_col.txt"
SETTLE_S = 1e-6
FIT_HIGH_V = 0.6
TOLERANCE = 0.01
MINIMUM_FIT_POINTS = 10


class MeasurementError(Exception):
    pass


def read_waveform(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no waveform file at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < 3 or data.shape[1] != 4:
        raise MeasurementError(
            f"{path} must hold rows of 'time col time rst', found shape {data.shape}")
    if not np.allclose(data[:, 0], data[:, 2]):
        raise MeasurementError(f"{path} holds two different time axes")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has a time axis that does not rise")
    return time, data[:, 1], data[:, 3]


def reset_release(time, reset):
    # find the last falling edge of rst through half its high level
    half = 0.5 * (reset.max() + reset.min())
    if reset.max() - reset.min() < 0.5:
        raise MeasurementError("rst never pulses, so the integration start is unknown")
    high = reset > half
    falling = np.nonzero(high[:-1] & ~high[1:])[0]
    if falling.size == 0:
        raise MeasurementError("rst never falls, so the integration start is unknown")
    index = falling[-1]
    fraction = (reset[index] - half) / (reset[index] - reset[index + 1])
    release_time = time[index] + fraction * (time[index + 1] - time[index])

    # take the reset level before the edge, because rst couples into col as it falls
    still_high = np.nonzero(reset[:index + 1] >= reset.min() + 0.9 * (reset.max() - reset.min()))[0]
    level_index = still_high[-1] if still_high.size else index
    return index + 1, release_time, level_index


def linear_swing(time, column, reset, settle=SETTLE_S, fit_high=FIT_HIGH_V,
                 tolerance=TOLERANCE):
    start, release_time, level_index = reset_release(time, reset)
    reset_level = column[level_index]
    swing = column[start:] - reset_level
    after = time[start:]

    # fit the low part of the ramp
    # Start the fit 1 us after the reset is released, because the reset pedestal settles in the first few hundred ns.
    window = (after >= release_time + settle) & (swing <= fit_high)
    if np.count_nonzero(window) < MINIMUM_FIT_POINTS:
        raise MeasurementError(
            f"only {np.count_nonzero(window)} settled samples lie below {fit_high} V "
            "above the reset level, too few for the fit")
    first = np.argmax(window)
    if np.any(~window[first:first + np.count_nonzero(window)]):
        raise MeasurementError("the column leaves the fit window and returns, so it is no ramp")
    slope, intercept = np.polyfit(after[window], swing[window], 1)
    if slope <= 0:
        raise MeasurementError("the column falls during integration")

    # A sample is linear while its distance from the fitted line is at most 1% of the fitted swing above the reset level.
    fitted = slope * after + intercept
    inside = np.abs(swing - fitted) <= tolerance * fitted
    outside = np.nonzero(~inside[first:])[0]
    if outside.size == 0:
        raise MeasurementError(
            "the column never leaves the 1% band, so drive it further past full swing")
    last_linear = first + outside[0] - 1
    if last_linear < first:
        raise MeasurementError("the column is outside the 1% band at the start of the fit")
    return swing[last_linear], reset_level


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        path = argv[0]
    else:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("linearity: SIGNOFF_DIR is not set and no file was given", file=sys.stderr)
            return 2
        path = os.path.join(folder, WAVEFORM_NAME)

    print(f"linearity: reading {path}", file=sys.stderr)
    try:
        time, column, reset = read_waveform(path)
        swing, reset_level = linear_swing(time, column, reset)
    except MeasurementError as error:
        print(f"linearity: {error}", file=sys.stderr)
        return 1

    print(f"linearity: reset level {reset_level:.4f} V", file=sys.stderr)
    print(f"swing_v = {swing:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
