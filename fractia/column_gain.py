# Conversion gain of the drawn column

import os
import re
import sys

from fractia.gain import MeasurementError, feedback_capacitance

LOG_NAME = "run.log"
NETLIST_NAME = "cells.spice"
FIGURES = ("col_start_v", "col_end_v", "photo_a", "window_s", "cap_carea")
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


def read_figures(path):
    if not os.path.isfile(path):
        raise MeasurementError(f"no simulation log at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in FIGURES:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(
                        f"{match.group(1)} in {path} is '{match.group(2)}', not a number") from None
    missing = [name for name in FIGURES if name not in figures]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return figures


def conversion_gain_ratio(figures, cfb):
    # dV(col)/dQ against 1/Cfb
    charge = figures["photo_a"] * figures["window_s"]
    if charge <= 0:
        raise MeasurementError("the integrated charge is not positive")
    step = figures["col_end_v"] - figures["col_start_v"]
    return step / charge * cfb


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2:
        log_path, netlist_path = argv
    elif not argv:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("column_gain: SIGNOFF_DIR is not set and no files were given", file=sys.stderr)
            return 2
        log_path = os.path.join(folder, LOG_NAME)
        netlist_path = os.path.join(folder, NETLIST_NAME)
    else:
        print("usage: python3 -m fractia.column_gain [RUN.LOG CELLS.SPICE]", file=sys.stderr)
        return 2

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
