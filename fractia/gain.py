# Conversion gain against the feedback capacitor

import os
import re
import sys

LOG_NAME = "run.log"
NETLIST_NAME = "cells.spice"
FIGURES = ("held_20_v", "held_70_v", "photo_20_a", "photo_70_a", "integration_s", "cap_carea")
PERIMETER_F_PER_UM = 40e-18
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")


class MeasurementError(Exception):
    pass


def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)([a-zA-Z]*)", text)
    if not match:
        raise MeasurementError(f"'{text}' is not a SPICE number")
    suffix = match.group(2).lower()
    if suffix.startswith("meg"):
        return float(match.group(1)) * 1e6
    if suffix[:1] not in SCALE:
        raise MeasurementError(f"'{text}' has an unknown scale suffix")
    return float(match.group(1)) * SCALE[suffix[:1]]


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


def feedback_size(path):
    # take every cap_cmim inside a pixel subcircuit of the simulated netlist
    if not os.path.isfile(path):
        raise MeasurementError(f"no netlist at {path}")
    sizes = set()
    subckt = None
    with open(path) as netlist:
        for line in netlist:
            words = line.split()
            if not words:
                continue
            keyword = words[0].lower()
            if keyword == ".subckt" and len(words) > 1:
                subckt = words[1].lower()
            elif keyword == ".ends":
                subckt = None
            elif subckt and subckt.startswith("pixel") and "cap_cmim" in (w.lower() for w in words):
                params = dict(w.lower().split("=", 1) for w in words if "=" in w)
                if "w" not in params or "l" not in params:
                    raise MeasurementError(f"the pixel's cap_cmim has no w or l: {line.strip()}")
                sizes.add((spice_number(params["w"]), spice_number(params["l"])))
    if not sizes:
        raise MeasurementError(f"no cap_cmim in a pixel subcircuit of {path}")
    if len(sizes) > 1:
        raise MeasurementError(f"the pixel holds cap_cmim of {len(sizes)} sizes, so Cfb is ambiguous")
    return sizes.pop()


def mim_capacitance(width, length, area_f_per_um2):
    # the kit's cmim_core: area term plus perimeter term, sizes in um
    width_um = width * 1e6
    length_um = length * 1e6
    return area_f_per_um2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def conversion_gain(figures, cfb):
    charge_step = (figures["photo_70_a"] - figures["photo_20_a"]) * figures["integration_s"]
    if charge_step <= 0:
        raise MeasurementError("the 70% photocurrent is not above the 20% one")
    ideal_step = charge_step / cfb
    return (figures["held_70_v"] - figures["held_20_v"]) / ideal_step


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 2:
        log_path, netlist_path = argv
    elif not argv:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            print("gain: SIGNOFF_DIR is not set and no files were given", file=sys.stderr)
            return 2
        log_path = os.path.join(folder, LOG_NAME)
        netlist_path = os.path.join(folder, NETLIST_NAME)
    else:
        print("usage: python3 -m fractia.gain [RUN.LOG CELLS.SPICE]", file=sys.stderr)
        return 2

    print(f"gain: reading {log_path} and {netlist_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path)
        width, length = feedback_size(netlist_path)
        cfb = mim_capacitance(width, length, figures["cap_carea"])
        ratio = conversion_gain(figures, cfb)
    except MeasurementError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1

    print(f"gain: Cfb is {width * 1e6:g} x {length * 1e6:g} um, {cfb * 1e15:.3f} fF", file=sys.stderr)
    print(f"cfb_ff = {cfb * 1e15:.6g}")
    print(f"cg_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
