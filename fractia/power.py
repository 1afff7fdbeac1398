"""Active power of the macro from both supplies at the run's corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

from fractia.model_bench import BenchError, listed_cells, spiceinit_lines, unlisted_subcircuits

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this through signoff")
    return [Path(os.environ[name]) for name in names]


def write_spiceinit(folder):
    """Load the kit's compiled device models, which the run's header leaves out."""
    pdk_root = os.environ.get("PDK_ROOT")
    if not pdk_root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    try:
        lines = spiceinit_lines(pdk_root)
    except BenchError as error:
        raise SimulationError(str(error)) from None
    (folder / ".spiceinit").write_text("\n".join(lines + ["set ng_nomodcheck"]) + "\n")


def circuit_text(path, listed):
    """A design or bench file without its includes of the netlist's own cells.

    A cell's file may hold further subcircuits that the netlist lacks, such as
    the one-output level shifter, so those are kept in place of the include.
    """
    root = Path(path).resolve().parents[1]
    kept = []
    for line in Path(path).read_text().splitlines():
        match = re.match(r"^\.include\s+(\S+)", line, re.IGNORECASE)
        if match and Path(match.group(1)).stem in listed:
            kept.extend(unlisted_subcircuits(root / match.group(1), listed))
            continue
        if match and match.group(1) in ("design/fractia.spice", "benches/ctrl_cosim.spice"):
            continue
        kept.append(line)
    return "\n".join(kept)


def start_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"power: running {deck.name}", flush=True)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_deck(folder, name, process):
    returncode = process.wait()
    log = (folder / f"{name}.log").read_text()
    if returncode != 0:
        raise SimulationError(f"ngspice failed on {name}.sp; see {name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SimulationError(f"{name}.sp: {errors[0].strip()}")
    return parse_figures(log, f"{name}.sp")


def run_decks(folder, decks):
    # Start the decks side by side, because their sum ran past 20 minutes one after the other.
    processes = {name: start_deck(folder, name, text) for name, text in decks.items()}
    try:
        return {name: finish_deck(folder, name, process) for name, process in processes.items()}
    finally:
        for process in processes.values():
            if process.poll() is None:
                process.kill()


def parse_figures(log, source):
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def require(figures, names, source):
    missing = [name for name in names if name not in figures]
    if missing:
        raise SimulationError(f"{source} printed no {', '.join(missing)}")
    return [figures[name] for name in names]


def macro_deck(header, netlist, listed, root):
    """The macro from PD falling to the end of row 0, logic in d_cosim.

    Row 0 is the 484 cycles before VALID, and its reset ends 10 cycles in.
    The truncation tolerance stays at ngspice's 7, as in the frame bench,
    because d_cosim would lower it to 1 for the whole circuit.
    """
    bench = circuit_text(root / "benches/frame.sp", listed)
    bench = bench.split(".control")[0]
    top = circuit_text(root / "design/fractia.spice", listed)
    control = circuit_text(root / "benches/ctrl_cosim.spice", listed)
    control = control.replace("$ROOT", str(root))
    return "\n".join([
        "* Fractia active power over one row",
        f".include {header}",
        f".include {netlist}",
        top,
        control,
        bench.split("\n", 1)[1],
        ".control",
        "set xtrtol=7",
        "save vvdda#branch vvddd#branch VALID level_vddd xdut.rst_hv level_vdd",
        "tran 5n 57u 0 10n",
        "let vdd_half = v(level_vdd)[0] / 2",
        "let vddd_half = v(level_vddd)[0] / 2",
        "meas tran t_end when v(VALID)=$&vddd_half rise=1",
        "meas tran t_integrate when v(xdut.rst_hv)=$&vdd_half fall=1",
        "let t_start = t_end - 48.4u",
        "let vdda_power_uw = -i(vvdda) * v(level_vdd) * 1e6",
        "let vddd_power_uw = -i(vvddd) * v(level_vddd) * 1e6",
        "meas tran macro_vdda_uw avg vdda_power_uw from=$&t_start to=$&t_end",
        "meas tran macro_vddd_uw avg vddd_power_uw from=$&t_start to=$&t_end",
        "let row_us = (t_end - t_integrate) * 1e6 + 1",
        "print row_us macro_vdda_uw macro_vddd_uw",
        ".endc",
        ".end",
        "",
    ])


def cells_deck(header, root, cycles):
    """The controller's kit cells alone, from reset release over a number of cycles."""
    netlist = root / "build/ctrl/fractia_ctrl.spice"
    if not netlist.exists():
        raise SimulationError(f"{netlist} is missing; run make ctrl")
    outputs = ([f"sel{i}" for i in range(16)] + ["rst", "samp", "hold", "track", "ramp_go"]
               + [f"code{i}" for i in range(8)] + [f"row{i}" for i in range(4)] + ["valid"])
    loads = "\n".join(f"xload_{name} load_{name} {name} vddc 0 sg13g2_inv_1" for name in outputs)
    stop_ns = 250 + 100 * (cycles + 2)
    return "\n".join([
        "* Fractia controller cells alone",
        f".include {header}",
        f".include {netlist}",
        "vvddc vddc 0 {vddd}",
        "vlevel_vddd level_vddd 0 {vddd}",
        "vclk clk_source 0 pulse(0 {vddd} 50n 1n 1n 49n 100n)",
        "rclk clk_source clk 50",
        "vrst rst_n 0 pwl(0 0 200n 0 201n {vddd})",
        "vcomp comp 0 0",
        ".options klu",
        f"xctrl clk rst_n comp {' '.join(outputs)} vddc 0 fractia_ctrl",
        loads,
        ".control",
        "save vvddc#branch level_vddd",
        f"tran 1n {stop_ns}n 0 5n",
        "let vddc_power_uw = -i(vvddc) * v(level_vddd) * 1e6",
        f"meas tran ctrl_uw avg vddc_power_uw from=450n to={stop_ns}n",
        "print ctrl_uw",
        ".endc",
        ".end",
        "",
    ])


def main():
    try:
        header, netlist, folder = environment()
        root = Path.cwd()
        listed = listed_cells(netlist)
        write_spiceinit(folder)

        figures = run_decks(folder, {
            "macro_row": macro_deck(header, netlist, listed, root),
            "ctrl_cells": cells_deck(header, root, cycles=20),
        })
        vdda_uw, vddd_uw, row_us = require(
            figures["macro_row"], ["macro_vdda_uw", "macro_vddd_uw", "row_us"], "macro_row")
        if not 48.0 < row_us < 49.0:
            raise SimulationError(f"row 0 lasted {row_us:.2f} us, not 484 cycles")
        (ctrl_uw,) = require(figures["ctrl_cells"], ["ctrl_uw"], "ctrl_cells")
    except (OSError, SimulationError) as error:
        print(f"fractia.power: {error}", file=sys.stderr)
        return 1

    print(f"macro_vdda_uw = {vdda_uw:.3f}")
    print(f"macro_vddd_uw = {vddd_uw:.3f}")
    print(f"ctrl_cells_uw = {ctrl_uw:.3f}")
    print(f"active_uw = {vdda_uw + vddd_uw + ctrl_uw:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
