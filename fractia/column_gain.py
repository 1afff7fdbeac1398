# Conversion gain of the drawn column

import sys

from fractia import gain
from fractia.gain import MeasurementError, feedback_capacitance, run_paths

FIGURES = ("col_start_v", "col_end_v", "photo_a", "window_s", "cap_carea")


def read_figures(path):
    return gain.read_figures(path, FIGURES)


def conversion_gain_ratio(figures, cfb):
    # dV(col)/dQ against 1/Cfb
    charge = figures["photo_a"] * figures["window_s"]
    if charge <= 0:
        raise MeasurementError("the integrated charge is not positive")
    step = figures["col_end_v"] - figures["col_start_v"]
    return step / charge * cfb


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    paths = run_paths(argv, "column_gain")
    if paths is None:
        return 2
    log_path, netlist_path = paths

    print(f"column_gain: reading {log_path} and {netlist_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path)
        mim, wiring = feedback_capacitance(netlist_path, figures["cap_carea"])
        ratio = conversion_gain_ratio(figures, mim + wiring)
    except MeasurementError as error:
        print(f"column_gain: {error}", file=sys.stderr)
        return 1

    print(f"cfb_mim_ff = {mim * 1e15:.6g}")
    print(f"cfb_wiring_ff = {wiring * 1e15:.6g}")
    print(f"cg_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
