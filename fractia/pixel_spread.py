# Conversion gain spread over the column's pixels

import statistics
import sys

from fractia import gain
from fractia.gain import MeasurementError, feedback_capacitance, run_paths

ROWS = 16
STEP_FIGURES = tuple(f"col_{end}_{row}" for row in range(ROWS) for end in ("start", "end"))
FIGURES = STEP_FIGURES + ("photo_a", "window_s", "cap_carea")


def read_figures(path):
    return gain.read_figures(path, FIGURES)


def pixel_feedback(path, area_f_per_um2, rows=ROWS):
    # Cfb of each row, MIM and wiring from its x or pix to col, as the gain bench takes it
    return [sum(feedback_capacitance(path, area_f_per_um2, pixel=row)) for row in range(rows)]


def conversion_gains(figures):
    # column step per charge of each row, in V/C
    charge = figures["photo_a"] * figures["window_s"]
    if charge <= 0:
        raise MeasurementError("the integrated charge is not positive")
    return [(figures[f"col_end_{row}"] - figures[f"col_start_{row}"]) / charge for row in range(ROWS)]


def spread(gains):
    # largest less smallest over the mean, with the rows that set it
    mean = statistics.fmean(gains)
    if mean <= 0:
        raise MeasurementError("the mean conversion gain is not positive")
    highest = max(range(len(gains)), key=lambda row: gains[row])
    lowest = min(range(len(gains)), key=lambda row: gains[row])
    return (gains[highest] - gains[lowest]) / mean, highest, lowest


def sigma(gains):
    return statistics.stdev(gains) / statistics.fmean(gains)


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    paths = run_paths(argv, "pixel_spread")
    if paths is None:
        return 2
    log_path, netlist_path = paths

    print(f"pixel_spread: reading {log_path} and {netlist_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path)
        feedback = pixel_feedback(netlist_path, figures["cap_carea"])
        gains = conversion_gains(figures)
        width, highest, lowest = spread(gains)
    except MeasurementError as error:
        print(f"pixel_spread: {error}", file=sys.stderr)
        return 1

    # Print each row's gain against its own 1/Cfb, and judge the spread of the gains themselves, because a
    # capacitor that Cfb counts still changes that pixel's gain.
    for row, (cfb, gain_v_per_c) in enumerate(zip(feedback, gains)):
        print(f"cfb_ff_{row} = {cfb * 1e15:.6g}")
        print(f"cg_ratio_{row} = {gain_v_per_c * cfb:.7g}")
    print(f"highest_row = {highest}")
    print(f"lowest_row = {lowest}")
    print(f"spread_pct = {width * 100:.4g}")
    print(f"sigma_pct = {sigma(gains) * 100:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
