# Code error of the frame bench

import sys

from fractia import gain
from fractia.gain import MeasurementError, feedback_capacitance, run_paths

FIGURES = ("row0_code", "row1_code", "i_light", "integration_s", "cap_carea")
RAMP_STEP_V = 5e-3


def read_figures(path):
    figures = gain.read_figures(path, FIGURES)
    for name in ("i_light", "integration_s", "cap_carea"):
        if not figures[name] > 0:
            raise MeasurementError(f"{name} in {path} is {figures[name]}, not positive")
    return figures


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
        rows = []
        for row in (0, 1):
            mim, wiring = feedback_capacitance(netlist_path, figures["cap_carea"], pixel=row)
            ideal = ideal_code(figures["i_light"], figures["integration_s"], mim + wiring)
            rows.append((mim, wiring, ideal, code_error_pct(figures[f"row{row}_code"], ideal)))
    except MeasurementError as error:
        print(f"frame: {error}", file=sys.stderr)
        return 1

    for row, (mim, wiring, ideal, error) in enumerate(rows):
        print(f"frame: row {row} code {figures[f'row{row}_code']:.0f} against {ideal:.2f}, "
              f"Cfb {mim * 1e15:.3f} + {wiring * 1e15:.3f} fF", file=sys.stderr)
    mim, wiring, ideal, _ = rows[0]
    print(f"cfb_ff = {(mim + wiring) * 1e15:.6g}")
    print(f"cfb_mim_ff = {mim * 1e15:.6g}")
    print(f"cfb_wiring_ff = {wiring * 1e15:.6g}")
    print(f"cfb_row1_ff = {(rows[1][0] + rows[1][1]) * 1e15:.6g}")
    print(f"ideal_code = {ideal:.6g}")
    print(f"ideal_row1_code = {rows[1][2]:.6g}")
    print(f"code_error_pct = {max(rows[0][3], rows[1][3]):.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
