# Code error and wake-up of the frame bench

import math
import sys

from fractia import gain, phases
from fractia.gain import MeasurementError, feedback_capacitance, run_paths

FIGURES = ("row0_code", "row1_code", "i_light", "cap_carea",
           "pd_fall_s", "vout_leave_s", "col_leave_s", "bias_leave_s")
WAKE_NODES = ("vout", "col", "bias")
RAMP_STEP_V = 5e-3


def read_figures(path):
    figures = gain.read_figures(path, FIGURES)
    for name in ("i_light", "cap_carea"):
        if not figures[name] > 0:
            raise MeasurementError(f"{name} in {path} is {figures[name]}, not positive")
    return figures


def wake_times(figures):
    # each node's last departure from its band, in us after PD falls
    times = {}
    for node in WAKE_NODES:
        name = f"{node}_leave_s"
        if not math.isfinite(figures[name]) or figures[name] < figures["pd_fall_s"]:
            raise MeasurementError(f"{name} is {figures[name]}, not after PD falls at {figures['pd_fall_s']}")
        times[node] = (figures[name] - figures["pd_fall_s"]) * 1e6
    return times


def wake_us(times):
    # The output has woken once both VOUT and the column have settled.
    return max(times["vout"], times["col"])


def ideal_code(light_a, integration_s, cfb):
    # charge over Cfb in ramp steps
    return light_a * integration_s / cfb / RAMP_STEP_V


def code_error_pct(code, ideal):
    return abs(code - ideal) / ideal * 100.0


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    paths = run_paths(argv, "frame")
    if paths is None:
        return 2
    log_path, netlist_path = paths

    # Row r integrates on pixel r, so each row's code is held against its own pixel's Cfb.
    print(f"frame: reading {log_path} and {netlist_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path)
        wake = wake_times(figures)
        rows = []
        for row in (0, 1):
            mim, wiring = feedback_capacitance(netlist_path, figures["cap_carea"], pixel=row)
            ideal = ideal_code(figures["i_light"], phases.net_integration_s(), mim + wiring)
            rows.append((mim, wiring, ideal, code_error_pct(figures[f"row{row}_code"], ideal)))
    except MeasurementError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1

    for row, (mim, wiring, ideal, error) in enumerate(rows):
        print(f"frame: row {row} code {figures[f'row{row}_code']:.0f} against {ideal:.2f}, "
              f"Cfb {mim * 1e15:.3f} + {wiring * 1e15:.3f} fF", file=sys.stderr)
    print(f"frame: VOUT settled {wake['vout']:.3f} us and the column {wake['col']:.3f} us after PD fell, "
          f"the bias lines {wake['bias']:.3f} us", file=sys.stderr)
    mim, wiring, ideal, _ = rows[0]
    print(f"cfb_ff = {(mim + wiring) * 1e15:.6g}")
    print(f"cfb_mim_ff = {mim * 1e15:.6g}")
    print(f"cfb_wiring_ff = {wiring * 1e15:.6g}")
    print(f"cfb_row1_ff = {(rows[1][0] + rows[1][1]) * 1e15:.6g}")
    print(f"ideal_code = {ideal:.6g}")
    print(f"ideal_row1_code = {rows[1][2]:.6g}")
    print(f"code_error_pct = {max(rows[0][3], rows[1][3]):.6g}")
    print(f"vout_wake_us = {wake['vout']:.6g}")
    print(f"col_wake_us = {wake['col']:.6g}")
    print(f"bias_settle_us = {wake['bias']:.6g}")
    print(f"wake_us = {wake_us(wake):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
