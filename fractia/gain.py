# Conversion gain against the feedback capacitor

import os
import re
import sys

from fractia import phases

LOG_NAME = "run.log"
NETLIST_NAME = "cells.spice"
FIGURES = ("held_20_v", "held_70_v", "photo_20_a", "photo_70_a", "cap_carea")
PERIMETER_F_PER_UM = 40e-18
FEEDBACK_NET = "xpix{pixel}_xcore_x"
INPUT_NET = "pix{pixel}"
COLUMN_NET = "col"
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


def read_figures(path, names=FIGURES):
    if not os.path.isfile(path):
        raise MeasurementError(f"no simulation log at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise MeasurementError(
                        f"{match.group(1)} in {path} is '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise MeasurementError(f"{path} lacks {', '.join(missing)}")
    return figures

def run_paths(argv, script):
    # the run's log and netlist, from the arguments or from SIGNOFF_DIR
    if len(argv) == 2:
        return argv[0], argv[1]
    folder = os.environ.get("SIGNOFF_DIR")
    if not argv and folder:
        return os.path.join(folder, LOG_NAME), os.path.join(folder, NETLIST_NAME)
    if not argv:
        print(f"{script}: SIGNOFF_DIR is not set and no files were given", file=sys.stderr)
    else:
        print(f"usage: python3 -m fractia.{script} [RUN.LOG CELLS.SPICE]", file=sys.stderr)
    return None



def subcircuits(path):
    # collect every subcircuit's body by name, continuation lines joined
    if not os.path.isfile(path):
        raise MeasurementError(f"no netlist at {path}")
    bodies = {}
    name = None
    with open(path) as netlist:
        for raw in netlist:
            text = raw.strip().lower()
            if not text or text.startswith("*"):
                continue
            words = text.split()
            if words[0] == ".subckt" and len(words) > 1:
                name = words[1]
                bodies[name] = []
            elif words[0] == ".ends":
                name = None
            elif name and text.startswith("+") and bodies[name]:
                bodies[name][-1] += " " + text[1:]
            elif name:
                bodies[name].append(text)
    return bodies


def capacitors(lines, top, bottom, area_f_per_um2):
    # sum MIMs by the kit's equation and plain capacitors, both between two nets
    mim = []
    wiring = 0.0
    pair = {top, bottom}
    for line in lines:
        words = line.split()
        if "cap_cmim" in words and set(words[1:3]) == pair:
            params = dict(word.split("=", 1) for word in words if "=" in word)
            if "w" not in params or "l" not in params:
                raise MeasurementError(f"the feedback cap_cmim has no w or l: {line}")
            mim.append(mim_capacitance(spice_number(params["w"]), spice_number(params["l"]), area_f_per_um2))
        elif words[0].startswith("c") and len(words) >= 4 and set(words[1:3]) == pair:
            wiring += spice_number(words[3])
    return mim, wiring


def feedback_capacitance(path, area_f_per_um2, pixel=0):
    # take the pixel's MIM plus every wiring capacitor from its x or pix to col
    bodies = subcircuits(path)
    if "column" not in bodies:
        raise MeasurementError(f"{path} holds no column subcircuit")
    lines, feedback, virtual_ground = bodies["column"], FEEDBACK_NET.format(pixel=pixel), INPUT_NET.format(pixel=pixel)
    mim, wiring = capacitors(lines, feedback, COLUMN_NET, area_f_per_um2)

    # A schematic keeps Cfb inside the pixel and has no wiring.
    if not mim and "pixel_core" in bodies:
        lines, feedback, virtual_ground = bodies["pixel_core"], "x", "pix"
        mim, wiring = capacitors(lines, feedback, COLUMN_NET, area_f_per_um2)
    if len(mim) != 1:
        raise MeasurementError(f"found {len(mim)} cap_cmim from x of pixel {pixel} to col, expected one")

    # Wiring from pix to col is in the feedback path too, because pix is the virtual ground.
    stray, input_wiring = capacitors(lines, virtual_ground, COLUMN_NET, area_f_per_um2)
    if stray:
        raise MeasurementError(f"found a cap_cmim from pix of pixel {pixel} to col")
    if wiring < 0 or input_wiring < 0:
        raise MeasurementError("the wiring capacitance from x or pix to col is negative")
    return mim[0], wiring + input_wiring


def mim_capacitance(width, length, area_f_per_um2):
    # the kit's cmim_core: area term plus perimeter term, sizes in um
    width_um = width * 1e6
    length_um = length * 1e6
    return area_f_per_um2 * width_um * length_um + PERIMETER_F_PER_UM * 2 * (width_um + length_um)


def conversion_gain(figures, cfb):
    # The charge is taken over the controller's net integration, not the deck's own times.
    charge_step = (figures["photo_70_a"] - figures["photo_20_a"]) * phases.net_integration_s()
    if charge_step <= 0:
        raise MeasurementError("the 70% photocurrent is not above the 20% one")
    ideal_step = charge_step / cfb
    return (figures["held_70_v"] - figures["held_20_v"]) / ideal_step


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    paths = run_paths(argv, "gain")
    if paths is None:
        return 2
    log_path, netlist_path = paths

    print(f"gain: reading {log_path} and {netlist_path}", file=sys.stderr)
    try:
        figures = read_figures(log_path)
        mim, wiring = feedback_capacitance(netlist_path, figures["cap_carea"])
        ratio = conversion_gain(figures, mim + wiring)
    except MeasurementError as error:
        print(f"gain: {error}", file=sys.stderr)
        return 1

    print(f"cfb_ff = {(mim + wiring) * 1e15:.6g}")
    print(f"cfb_mim_ff = {mim * 1e15:.6g}")
    print(f"cfb_wiring_ff = {wiring * 1e15:.6g}")
    print(f"cg_ratio = {ratio:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
