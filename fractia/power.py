# Active power of the macro and its controller

import argparse
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from liberty.parser import LibertyParserError, parse_liberty
from liberty.types import EscapedString

from fractia.model_bench import BenchError, read_figures

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [f"{CELLS}/verilog/sg13g2_udp.v", f"{CELLS}/verilog/sg13g2_stdcell.v"]
GATES = "build/ctrl/fractia_ctrl.v"
TESTBENCH = "tests/logic/fractia_ctrl_power_tb.sv"
TESTBENCH_TOP = "fractia_ctrl_power_tb"
SCOPE = f"{TESTBENCH_TOP}/dut"
SCRIPT = "flow/power.tcl"
CELLS_DECK = "benches/ctrl_power.sp"
MACRO_FIGURES = ("row_us", "macro_vdda_uw", "macro_vddd_uw")
TURN_CODE = 128
WINDOW_CYCLES = {"wait": 20, "row": 484}

NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
POWER_UNITS = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9}
REPORT_GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]


class SimulationError(RuntimeError):
    pass


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root)


def run_tool(command, folder, log_name, need, env=None):
    if shutil.which(command[0]) is None:
        raise SimulationError(f"{command[0]} is not on the PATH; {need} needs it")
    log = Path(folder) / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=env, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise SimulationError(f"{command[0]} failed ({result.returncode}) for {need}; see {log}")
    return log.read_text(errors="replace")


def activity(folder, root, kit, window="row", gates=None):
    """VCD of one window of the gate-level netlist, run in Icarus with the kit's cell models."""
    gates = Path(gates or root / GATES)
    models = [kit / model for model in CELL_MODELS]
    for path in [gates] + models:
        if not path.exists():
            raise SimulationError(f"{path} is missing")
    print(f"power: {window} window of the gate-level netlist in Icarus", file=sys.stderr, flush=True)
    run_tool(["iverilog", "-g2012", "-gno-specify", "-DFUNCTIONAL", "-o", "activity.vvp",
              "-s", TESTBENCH_TOP, *map(str, models), str(gates), str(root / TESTBENCH)],
             folder, "activity_build.log", "the activity run")
    log = run_tool(["vvp", "-n", "activity.vvp", f"+code={TURN_CODE}", f"+window={window}", f"+vcd={window}.vcd"],
                   folder, f"{window}_activity.log", "the activity run")
    if "power_tb: PASS" not in log or "FAIL" in log:
        raise SimulationError(f"the {window} activity run did not pass; see {Path(folder) / f'{window}_activity.log'}")
    return f"{window}.vcd"


def condition_liberty(source, target):
    """Write the Liberty file with each input pin's default internal power limited to its own states.

    A group without a when condition is the default for the states that
    the pin's other groups leave out, but OpenSTA adds it at full weight
    beside them, which doubles the clock-pin energy of the kit's flip-flops.
    """
    if not Path(source).exists():
        raise SimulationError(f"the kit's Liberty file {source} is missing")
    try:
        library = parse_liberty(Path(source).read_text())
    except LibertyParserError as error:
        raise SimulationError(f"cannot read {source}: {error}") from None
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if pin.get("direction") != "input":
                continue
            groups = pin.get_groups("internal_power")
            held = [group.get("when").value for group in groups if group.get("when") is not None]
            if not held:
                continue
            default = "!(" + " | ".join(f"({condition})" for condition in held) + ")"
            for group in groups:
                if group.get("when") is None:
                    group["when"] = EscapedString(default)

    # Drop the area-based wire-load selection, whose model names (0_1k) the parser reads as numbers
    library.groups = [group for group in library.groups if group.group_name != "wire_load_selection"]
    library.attributes = [item for item in library.attributes if item.name != "default_wire_load_selection"]
    Path(target).write_text(str(library))
    return Path(target)


def parse_power_report(text):
    """Rows of OpenSTA's report_power, in watts, by group."""
    match = re.search(r"Power \((\w+)\)\s*$", text, re.M)
    if not match:
        raise SimulationError("no report_power table in the OpenSTA output")
    if match.group(1) not in POWER_UNITS:
        raise SimulationError(f"report_power gives power in unknown unit {match.group(1)}")
    unit = POWER_UNITS[match.group(1)]
    rows = {}
    pattern = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$")
    for line in text.splitlines():
        match = pattern.match(line)
        if match and match.group(1) in REPORT_GROUPS + ["Total"]:
            rows[match.group(1)] = [float(value) * unit for value in match.groups()[1:]]
    if "Total" not in rows:
        raise SimulationError("report_power has no Total row")
    internal, switching, leakage, total = rows["Total"]
    if abs(internal + switching + leakage - total) > 1e-3 * abs(total) + 1e-15:
        raise SimulationError("report_power's Total row does not add up")
    groups = sum(rows[name][3] for name in REPORT_GROUPS if name in rows)
    if abs(groups - total) > 1e-3 * abs(total) + 1e-15:
        raise SimulationError("report_power's groups do not add up to its Total")
    return rows


def check_annotation(text):
    """Pins that the VCD annotated, failing on none or on a clock period other than the script's."""
    match = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    if not match or int(match.group(1)) == 0:
        raise SimulationError("OpenSTA annotated no pin activity from the VCD")
    if "differs from SDC clock period" in text:
        raise SimulationError("the VCD's clock period differs from the script's 100 ns")
    return int(match.group(1))


def script_figure(text, name, count=1):
    match = re.search(rf"^{name}" + rf"\s+({NUMBER})" * count + r"\b", text, re.M)
    if not match:
        raise SimulationError(f"OpenSTA printed no {name}")
    return [float(value) for value in match.groups()]


def estimate_power(folder, root, liberty, vcd, stem, wire_load="", gates=None, spef=""):
    """Liberty power of the gate-level netlist under the activity of one VCD window."""
    env = dict(os.environ, POWER_LIBERTY=str(liberty), POWER_NETLIST=str(gates or root / GATES),
               POWER_VCD=vcd, POWER_SCOPE=SCOPE, POWER_WIRE_LOAD=wire_load, POWER_SPEF=str(spef))
    print(f"power: OpenSTA on {vcd} ({stem})", file=sys.stderr, flush=True)
    text = run_tool(["sta", "-no_init", "-no_splash", "-exit", str(root / SCRIPT)], folder, f"{stem}.log",
                    "the controller's power estimate", env)
    if re.search(r"^Error", text, re.M):
        raise SimulationError(f"OpenSTA failed on {vcd}; see {Path(folder) / f'{stem}.log'}")
    check_annotation(text)
    rows = parse_power_report(text)
    return {"total_uw": rows["Total"][3] * 1e6, "clock_mhz": script_figure(text, "clock_activity", 2)[0] / 2e6,
            "output_load_ff": script_figure(text, "output_load_pf")[0] * 1e3}


def macro_row(folder):
    """Both supplies of the macro over row 0, from the deck's log."""
    try:
        figures = read_figures(Path(folder) / "run.log", MACRO_FIGURES)
    except BenchError as error:
        raise SimulationError(str(error)) from None
    if not 48.0 < figures["row_us"] < 49.0:
        raise SimulationError(f"row 0 lasted {figures['row_us']:.2f} us, not 484 cycles")
    return figures


def bench():
    try:
        folder = os.environ.get("SIGNOFF_DIR")
        if not folder:
            raise SimulationError("SIGNOFF_DIR is not set; run this through signoff")
        root = Path.cwd()
        kit = pdk_root()
        macro = macro_row(folder)

        # Estimate the controller over the same row from its gate-level activity
        vcd = activity(folder, root, kit)
        liberty = condition_liberty(kit / LIBERTY, Path(folder) / "typ_conditioned.lib")
        controller = estimate_power(folder, root, liberty, vcd, "row")
    except (OSError, SimulationError) as error:
        print(f"fractia.power: {error}", file=sys.stderr)
        return 1

    print(f"ctrl_clock_mhz = {controller['clock_mhz']:.3f}")
    print(f"ctrl_output_load_ff = {controller['output_load_ff']:.3f}")
    print(f"ctrl_row_uw = {controller['total_uw']:.3f}")
    print(f"active_uw = {macro['macro_vdda_uw'] + macro['macro_vddd_uw'] + controller['total_uw']:.3f}")
    return 0


# Comparison with a transient of the kit cells, outside sign-off

def record(folder, root, routed=None):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root()
    liberty = condition_liberty(kit / LIBERTY, folder / "typ_conditioned.lib")

    # Estimate each window with the conditioned and the supplied Liberty
    estimates = {}
    for window in WINDOW_CYCLES:
        vcd = activity(folder, root, kit, window)
        estimates[window] = estimate_power(folder, root, liberty, vcd, window)["total_uw"]
        estimates[f"{window}_kit"] = estimate_power(folder, root, kit / LIBERTY, vcd, f"{window}_kit")["total_uw"]
    estimates["row_wire"] = estimate_power(folder, root, liberty, "row.vcd", "row_wire", "1k")["total_uw"]

    # Add the routed design of the flow, with its clock tree and extracted wires
    if routed:
        gates, spef = Path(routed).resolve() / "6_final.v", Path(routed).resolve() / "6_final.spef"
        if not spef.exists():
            raise SimulationError(f"{spef} is missing; run make flow")
        for window in WINDOW_CYCLES:
            vcd = activity(folder, root, kit, window, gates)
            estimates[f"{window}_routed"] = estimate_power(folder, root, liberty, vcd, f"{window}_routed",
                                                           gates=gates, spef=spef)["total_uw"]

    # Run the kit cells over the wait
    print("power: kit cells over the wait in ngspice", file=sys.stderr, flush=True)
    shutil.copy(root / CELLS_DECK, folder / "wait_cells.sp")
    shutil.copy(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    run_tool(["ngspice", "-b", "wait_cells.sp"], folder, "wait_cells.log", "the kit-cell transient",
             dict(os.environ, PDK="ihp-sg13g2"))
    try:
        transient = read_figures(folder / "wait_cells.log", ("ctrl_uw",))["ctrl_uw"]
    except BenchError as error:
        raise SimulationError(str(error)) from None

    # Report every figure of the record
    for name, value in sorted(estimates.items()):
        print(f"estimate_{name}_uw = {value:.3f}")
    print(f"transient_wait_uw = {transient:.3f}")
    return estimates, transient


def record_text(estimates, transient, commit):
    routed = ""
    if "row_routed" in estimates:
        routed = (f" The routed design of the flow (``make flow``), run through the same testbench and read with its "
                  f"own SPEF, gives {estimates['wait_routed']:.2f} uW over the wait and {estimates['row_routed']:.2f} "
                  "uW over row 0, mostly in its clock tree.")
    return f"""Controller power
================

The power bench takes the controller's share of active power from the kit's Liberty figures
(sg13g2_stdcell, typical, 1.2 V, 25 C). Icarus runs the synthesised netlist with the kit's cell models,
the comparator turning at code {TURN_CODE}, and dumps one window, and OpenSTA reports the power under that
VCD. Each output carries one sg13g2_inv_1 input, the clock and the inputs have 0.6 ns edges, and wires
are left out. Each input pin's internal power group without a condition is limited, in a copy of the
Liberty file written with liberty-parser, to the states that the pin's conditional groups leave out,
because OpenSTA adds it beside them (Design notes, Whole macro).

Over row 0 (the 484 cycles before the first VALID) the estimate is {estimates["row"]:.2f} uW, which is
the power bench's ctrl_row_uw. The Liberty's 1k wire-load model raises it to
{estimates["row_wire"]:.2f} uW.{routed}

Comparison with the kit cells
-----------------------------

A transient of the controller's kit cells in ngspice (benches/ctrl_power.sp, tt, 1.2 V, 27 C, a 10 MHz
clock with 1 ns edges through 50 ohm) runs over the wake-up wait, from 0.45 to 2.45 us, and the
supply current of the controller alone is averaged.

.. list-table::
   :header-rows: 1

   * - Window
     - Cycles
     - Estimate, uW
     - Estimate, Liberty as supplied, uW
     - Transient, uW
     - Estimate / transient
   * - Wake-up wait
     - {WINDOW_CYCLES["wait"]}
     - {estimates["wait"]:.2f}
     - {estimates["wait_kit"]:.2f}
     - {transient:.2f}
     - {estimates["wait"] / transient:.3f}

Over row 0 the kit's Liberty as supplied gives {estimates["row_kit"]:.2f} uW. The record no longer compares a
window of the conversion with a transient, because that transient had to start from every flip-flop
preset to its state in the gate-level run.

These figures come from ``make power-record`` at commit {commit}, which runs ``python3 -m fractia.power
--record build/power_record`` and copies this text here.
"""


def main(argv=None):
    parser = argparse.ArgumentParser(description="Active power of the macro and its controller")
    parser.add_argument("--record", metavar="FOLDER", help="compare the estimate with the kit cells in ngspice")
    parser.add_argument("--routed", metavar="RESULTS", help="the flow's results folder, for its netlist and SPEF")
    arguments = parser.parse_args(argv)
    if not arguments.record:
        return bench()
    try:
        estimates, transient = record(arguments.record, Path.cwd(), arguments.routed)
    except (OSError, SimulationError) as error:
        print(f"fractia.power: {error}", file=sys.stderr)
        return 1
    commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], capture_output=True, text=True).stdout.strip()
    (Path(arguments.record) / "controller_power.rst").write_text(record_text(estimates, transient, commit))
    return 0


if __name__ == "__main__":
    sys.exit(main())
