"""Active power of the macro from both supplies at the run's corner."""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

from fractia.model_bench import BenchError, listed_cells, spiceinit_lines, unlisted_subcircuits

FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*$")
NUMBER = r"-?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

CELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell"
LIBERTY = f"{CELLS}/lib/sg13g2_stdcell_typ_1p20V_25C.lib"
CELL_MODELS = [f"{CELLS}/verilog/sg13g2_udp.v", f"{CELLS}/verilog/sg13g2_stdcell.v"]
GATES = "build/ctrl/fractia_ctrl.v"
CELL_NETLIST = "build/ctrl/fractia_ctrl.spice"
TESTBENCH = "tests/logic/fractia_ctrl_power_tb.sv"
TESTBENCH_TOP = "fractia_ctrl_power_tb"
SCOPE = f"{TESTBENCH_TOP}/dut"
SCRIPT = "flow/power.tcl"
CELLS_DECK = "benches/ctrl_power.sp"

# The comparator turns mid-scale, and the row ends at the first VALID as in the macro deck
TURN_CODE = 128
VDDD = 1.2
POWER_UNITS = {"Watts": 1.0, "W": 1.0, "mW": 1e-3, "uW": 1e-6, "nW": 1e-9}
REPORT_GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad"]
VCD_UNITS = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12, "fs": 1e-15}


class SimulationError(RuntimeError):
    pass


def environment():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SimulationError(f"{', '.join(missing)} not set; run this through signoff")
    return [Path(os.environ[name]) for name in names]


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise SimulationError("PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2")
    return Path(root)


def write_spiceinit(folder):
    """Load the kit's compiled device models, which the run's header leaves out."""
    root = pdk_root()
    try:
        lines = spiceinit_lines(str(root))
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


def start_deck(folder, name, text, env=None):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    print(f"power: running {deck.name}", flush=True)
    log = open(folder / f"{name}.log", "w")
    return subprocess.Popen(["ngspice", "-b", deck.name], cwd=folder, env=env,
                            stdout=log, stderr=subprocess.STDOUT)


def collect_deck(process):
    """Exit code and CPU seconds of one ngspice run."""
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def finish_deck(folder, name, process):
    returncode, cpu_s = collect_deck(process)
    log = (folder / f"{name}.log").read_text()
    if returncode != 0:
        raise SimulationError(f"ngspice failed on {name}.sp; see {name}.log")
    errors = [line for line in log.splitlines() if re.search(r"\berror\b", line, re.IGNORECASE)]
    if errors:
        raise SimulationError(f"{name}.sp: {errors[0].strip()}")
    figures = parse_figures(log, f"{name}.sp")
    figures["cpu_s"] = cpu_s
    return figures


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

    Row 0 is the 484 cycles before VALID, and its reset ends 6 cycles in.
    The truncation tolerance stays at ngspice's 7, as in the frame bench,
    because d_cosim would lower it to 1 for the whole circuit. The step
    limit is the frame bench's 20 ns, which left the row's power unchanged
    to 0.001 uW against 10 ns.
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
        "tran 5n 57u 0 20n",
        "let vdd_half = v(level_vdd)[0] / 2",
        "let vddd_half = v(level_vddd)[0] / 2",
        "meas tran t_end when v(VALID)=$&vddd_half rise=1",
        "meas tran t_integrate when v(xdut.rst_hv)=$&vdd_half fall=1",
        "let t_start = t_end - 48.4u",
        "let vdda_power_uw = -i(vvdda) * v(level_vdd) * 1e6",
        "let vddd_power_uw = -i(vvddd) * v(level_vddd) * 1e6",
        "meas tran macro_vdda_uw avg vdda_power_uw from=$&t_start to=$&t_end",
        "meas tran macro_vddd_uw avg vddd_power_uw from=$&t_start to=$&t_end",
        "let row_us = (t_end - t_integrate) * 1e6 + 0.6",
        "print row_us macro_vdda_uw macro_vddd_uw",
        ".endc",
        ".end",
        "",
    ])


# Switching activity

class Waveform:
    """Value changes of a VCD file, by identifier code."""

    def __init__(self, header, tick_s, variables, changes, end):
        self.header = header
        self.tick_s = tick_s
        self.variables = variables
        self.changes = changes
        self.end = end

    def code(self, scope, name):
        if (scope, name) not in self.variables:
            raise SimulationError(f"the waveform has no {scope}/{name}")
        return self.variables[(scope, name)]

    def value_at(self, code, time):
        """Value after every change at or before time."""
        value = None
        for change_time, change in self.changes[code]:
            if change_time > time:
                break
            value = change
        return value

    def rising(self, scope, name):
        times = []
        previous = None
        for time, value in self.changes[self.code(scope, name)]:
            if previous == "0" and value == "1":
                times.append(time)
            previous = value
        return times


def read_vcd(path):
    """Header, time unit, variables and value changes of a VCD file."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise SimulationError(f"cannot read the waveform {path}: {error.strerror}") from None
    marker = "$enddefinitions"
    if marker not in text:
        raise SimulationError(f"{path} is not a VCD file: no {marker}")
    head, body = text.split(marker, 1)
    body = body.split("$end", 1)[1] if "$end" in body else ""
    header = head + marker + " $end\n"

    tick_s = None
    scope = []
    variables = {}
    tokens = head.split()
    index = 0
    while index < len(tokens):
        token = tokens[index]
        try:
            end = tokens.index("$end", index)
        except ValueError:
            raise SimulationError(f"{path}: {token} has no $end") from None
        words = tokens[index + 1:end]
        if token == "$timescale":
            match = re.fullmatch(r"(\d+)\s*([munpf]?s)", "".join(words))
            if not match:
                raise SimulationError(f"{path}: unreadable timescale {' '.join(words)}")
            tick_s = int(match.group(1)) * VCD_UNITS[match.group(2)]
        elif token == "$scope":
            scope.append(words[1])
        elif token == "$upscope":
            scope.pop()
        elif token == "$var":
            variables[("/".join(scope), words[3])] = words[2]
        index = end + 1
    if tick_s is None:
        raise SimulationError(f"{path} gives no timescale")
    if not variables:
        raise SimulationError(f"{path} declares no variables")

    known = set(variables.values())
    changes = {code: [] for code in known}
    time = None
    words = body.split()
    index = 0
    while index < len(words):
        word = words[index]
        if word.startswith("#"):
            time = int(word[1:])
        elif word == "$comment":
            while index < len(words) and words[index] != "$end":
                index += 1
        elif word.startswith("$"):
            pass
        elif word[0] in "bBrR":
            if index + 1 >= len(words):
                raise SimulationError(f"{path}: vector value {word} has no identifier")
            code = words[index + 1]
            index += 1
            if time is None or code not in known:
                raise SimulationError(f"{path}: change of unknown variable {code}")
            changes[code].append((time, word[1:].lower()))
        elif word[0] in "01xXzZ":
            code = word[1:]
            if time is None or code not in known:
                raise SimulationError(f"{path}: change of unknown variable {code}")
            changes[code].append((time, word[0].lower()))
        else:
            raise SimulationError(f"{path}: unreadable value change {word}")
        index += 1
    if time is None:
        raise SimulationError(f"{path} holds no value changes")
    return Waveform(header, tick_s, variables, changes, time)


def window_vcd(waveform, start, stop):
    """A VCD of [start, stop) in ticks, for OpenSTA's read_vcd.

    The values in force before start are the initial values. The changes
    at exactly start follow under a repeated time stamp, so that an edge
    on the window's first tick counts as a transition and one on stop does not.
    """
    if not waveform.end >= stop > start >= 0:
        raise SimulationError(f"window {start} to {stop} is not inside the run (0 to {waveform.end})")
    initial = {}
    steps = {}
    for code, changes in waveform.changes.items():
        value = None
        for time, change in changes:
            if time < start:
                value = change
            elif time < stop:
                steps.setdefault(time, {})[code] = change
        if value is None:
            raise SimulationError(f"variable {code} has no value before tick {start}")
        initial[code] = value

    lines = [waveform.header.rstrip(), f"#{start}", "$dumpvars"]
    lines += [value_line(code, value) for code, value in sorted(initial.items())]
    lines.append("$end")
    current = dict(initial)
    for time in sorted(steps):
        moved = {code: value for code, value in steps[time].items() if current[code] != value}
        if moved:
            lines.append(f"#{time}")
            lines += [value_line(code, value) for code, value in sorted(moved.items())]
            current.update(moved)
    lines.append(f"#{stop}")
    return "\n".join(lines) + "\n"


def value_line(code, value):
    return f"{value}{code}" if len(value) == 1 and value in "01xz" else f"b{value} {code}"


def run_tool(command, folder, log_name, need):
    """Run one tool in folder, its output in log_name, and fail clearly without it."""
    if shutil.which(command[0]) is None:
        raise SimulationError(f"{command[0]} is not on the PATH; {need} needs it")
    log = Path(folder) / log_name
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0:
        tail = "\n".join(text.strip().splitlines()[-5:])
        raise SimulationError(f"{command[0]} failed ({result.returncode}) for {need}; see {log}\n{tail}")
    return text


def simulate_activity(folder, root, kit, code=TURN_CODE, gates=None):
    """Run the gate-level netlist over the wait and rows 0 and 1 in Icarus."""
    folder = Path(folder)
    gates = Path(gates or root / GATES)
    if not gates.exists():
        raise SimulationError(f"{gates} is missing; run make ctrl")
    models = [kit / model for model in CELL_MODELS]
    for model in models:
        if not model.exists():
            raise SimulationError(f"kit cell model {model} is missing")
    print("power: gate-level activity in Icarus", flush=True)
    run_tool(["iverilog", "-g2012", "-gno-specify", "-DFUNCTIONAL", "-o", "activity.vvp",
              "-s", TESTBENCH_TOP, *map(str, models), str(gates), str(root / TESTBENCH)],
             folder, "activity_build.log", "the activity run")
    log = run_tool(["vvp", "-n", "activity.vvp", f"+code={code}", "+vcd=activity.vcd"],
                   folder, "activity.log", "the activity run")
    codes = [int(value) for value in re.findall(r"^power_tb: row \d+ code (\d+)", log, re.M)]
    if "FAIL" in log or len(codes) != 2:
        raise SimulationError(f"the activity run did not end two rows; see {folder / 'activity.log'}")
    if codes[0] != code:
        raise SimulationError(f"row 0 gave code {codes[0]} where the comparator turned at {code}")
    return read_vcd(folder / "activity.vcd")


def clock_period(waveform, scope=SCOPE):
    edges = waveform.rising(scope, "clk")
    if len(edges) < 3:
        raise SimulationError("the clock has fewer than three rising edges")
    periods = {later - earlier for earlier, later in zip(edges, edges[1:])}
    if len(periods) != 1:
        raise SimulationError(f"the clock period varies: {sorted(periods)} ticks")
    return periods.pop()


def row_window(waveform, scope=SCOPE):
    """Row 0 as the macro deck takes it: the row's length before the first VALID."""
    valid = waveform.rising(scope, "valid")
    if len(valid) < 2:
        raise SimulationError("the activity run has fewer than two VALID strobes")
    length = valid[1] - valid[0]
    return valid[0] - length, valid[0]


# Power from the Liberty file

def condition_default_groups(text):
    """The Liberty text with each input pin's default internal power limited to its own states.

    In Liberty an internal_power group without a when condition is the
    default for the states that the pin's conditional groups leave out.
    OpenSTA adds it at full weight beside them, which doubles the clock-pin
    energy of the kit's flip-flop, so the default is given the condition
    that no other group of its pin holds.
    """
    stack = []
    edits = []
    for brace in re.finditer(r"[{}]", text):
        if brace.group() == "{":
            line_start = text.rfind("\n", 0, brace.start()) + 1
            stack.append({"head": text[line_start:brace.start()].strip(), "open": brace.end(), "children": []})
            continue
        if not stack:
            raise SimulationError("the Liberty file has an unmatched closing brace")
        block = stack.pop()
        block["body"] = text[block["open"]:brace.start()]
        if stack:
            stack[-1]["children"].append(block)
        if not block["head"].startswith("pin"):
            continue
        if not re.search(r'^\s*direction\s*:\s*"?input"?\s*;', own_level(block["body"]), re.M):
            continue
        groups = [child for child in block["children"] if child["head"].startswith("internal_power")]
        conditions = [group_condition(group) for group in groups]
        held = [condition for condition in conditions if condition]
        if not held:
            continue
        default = "!(" + " | ".join(f"({condition})" for condition in held) + ")"
        edits += [(group["open"], f'\n        when : "{default}";')
                  for group, condition in zip(groups, conditions) if not condition]
    if stack:
        raise SimulationError("the Liberty file has an unclosed group")
    for position, insert in sorted(edits, reverse=True):
        text = text[:position] + insert + text[position:]
    return text


def own_level(body):
    """A group's body without its nested groups."""
    flat = body
    while True:
        stripped = re.sub(r"\{[^{}]*\}", "", flat)
        if stripped == flat:
            return flat
        flat = stripped


def group_condition(group):
    match = re.search(r'^\s*when\s*:\s*"([^"]*)"\s*;', own_level(group["body"]), re.M)
    return match.group(1) if match else None


def write_liberty(folder, kit):
    liberty = kit / LIBERTY
    if not liberty.exists():
        raise SimulationError(f"the kit's Liberty file {liberty} is missing")
    path = Path(folder) / "typ_conditioned.lib"
    path.write_text(condition_default_groups(liberty.read_text()))
    return path

def parse_power_report(text):
    """Rows of OpenSTA's report_power, in watts, by group."""
    lines = text.splitlines()
    unit = None
    for line in lines:
        match = re.search(r"Power \((\w+)\)\s*$", line)
        if match:
            if match.group(1) not in POWER_UNITS:
                raise SimulationError(f"report_power gives power in unknown unit {match.group(1)}")
            unit = POWER_UNITS[match.group(1)]
            break
    if unit is None:
        raise SimulationError("no report_power table in the OpenSTA output")
    rows = {}
    pattern = re.compile(rf"^(\w+)\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})\s+({NUMBER})(?:\s+{NUMBER}%)?\s*$")
    for line in lines:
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
    """Fail unless the VCD set the activity of the netlist's pins at the clock's own period.

    A scope that misses the netlist leaves OpenSTA's default activities,
    which still give a plausible power.
    """
    match = re.search(r"^Annotated (\d+) pin activities", text, re.M)
    if not match or int(match.group(1)) == 0:
        raise SimulationError("OpenSTA annotated no pin activity from the VCD")
    if "differs from SDC clock period" in text:
        raise SimulationError("the VCD's clock period differs from the script's 100 ns")
    return int(match.group(1))


def parse_output_load(text):
    """Load on each output in fF, from the script's line in pF."""
    match = re.search(rf"^output_load_pf\s+({NUMBER})\s*$", text, re.M)
    if not match:
        raise SimulationError("OpenSTA printed no output load")
    return float(match.group(1)) * 1e3


def parse_clock_activity(text):
    """Transitions per second and duty of the clock input, as OpenSTA annotated them."""
    match = re.search(rf"^clock_activity\s+({NUMBER})\s+({NUMBER})\b", text, re.M)
    if not match:
        raise SimulationError("OpenSTA printed no clock activity")
    return float(match.group(1)), float(match.group(2))


def estimate_power(folder, root, liberty, vcd_name, wire_load="", gates=None, spef="", stem=None):
    """Liberty power of the gate-level netlist under the activity of one window."""
    environment_vars = dict(os.environ, POWER_LIBERTY=str(liberty), POWER_NETLIST=str(gates or root / GATES),
                            POWER_VCD=vcd_name, POWER_SCOPE=SCOPE, POWER_WIRE_LOAD=wire_load,
                            POWER_SPEF=str(spef))
    stem = stem or Path(vcd_name).stem + ("_wire" if wire_load else "") + ("_spef" if spef else "")
    command = ["sta", "-no_init", "-no_splash", "-exit", str(root / SCRIPT)]
    if shutil.which(command[0]) is None:
        raise SimulationError("sta is not on the PATH; the controller's power estimate needs OpenSTA")
    log = Path(folder) / f"{stem}.log"
    with open(log, "w") as handle:
        result = subprocess.run(command, cwd=folder, env=environment_vars,
                                stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or re.search(r"^Error", text, re.M):
        raise SimulationError(f"OpenSTA failed on {vcd_name}; see {log}")
    check_annotation(text)
    rows = parse_power_report(text)
    density, duty = parse_clock_activity(text)
    return {"total_uw": rows["Total"][3] * 1e6, "rows": rows, "clock_mhz": density / 2e6, "clock_duty": duty,
            "output_load_ff": parse_output_load(text)}


def controller_row(folder, root, kit):
    """Controller power over row 0, from its activity and the kit's Liberty figures."""
    waveform = simulate_activity(folder, root, kit)
    start, stop = row_window(waveform)
    period = clock_period(waveform)
    (Path(folder) / "row.vcd").write_text(window_vcd(waveform, start, stop))
    estimate = estimate_power(folder, root, write_liberty(folder, kit), "row.vcd")
    return {
        "ctrl_row_uw": estimate["total_uw"],
        "ctrl_row_cycles": (stop - start) / period,
        "ctrl_clock_mhz": estimate["clock_mhz"],
        "ctrl_output_load_ff": estimate["output_load_ff"],
    }


# Comparison with a transient of the kit cells

WAIT_WINDOW_NS = (450, 2450)
CONVERSION_LEAD_CYCLES = 8
CONVERSION_CYCLES = 20
SETTLE_CYCLES = 2.5


def flip_flops(spice_text, gates_text):
    """Each kit flip-flop as (SPICE index, Verilog instance, Q net in the SPICE netlist).

    The SPICE netlist lists the cells in the order that the Verilog netlist
    writes them, which is checked cell type by cell type.
    """
    spice_cells = [line.split() for line in spice_text.splitlines() if re.match(r"^x\d+\s", line)]
    gate_cells = re.findall(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\(", gates_text, re.M)
    if not spice_cells or len(spice_cells) != len(gate_cells):
        raise SimulationError(f"the SPICE netlist has {len(spice_cells)} cells and the Verilog {len(gate_cells)}")
    flops = []
    for index, (words, (kind, instance)) in enumerate(zip(spice_cells, gate_cells)):
        if words[-1] != kind or words[0] != f"x{index}":
            raise SimulationError(f"cell {index} is {words[-1]} in SPICE and {kind} in Verilog")
        if kind.startswith("sg13g2_dfrbpq"):
            flops.append((index, instance, words[1]))
    return flops


def flop_node(net):
    return f"xctrl.{net}" if re.fullmatch(r"n\d+", net) else net


def with_state_checks(deck_text, flops, check_ns, netlist):
    """A cells deck that also prints every flip-flop's output at check_ns."""
    lines = []
    for line in deck_text.splitlines():
        words = line.split()
        if words[:1] == [".include"] and words[1].endswith("fractia_ctrl.spice"):
            line = f".include {netlist}"
        elif line.startswith("save "):
            line = "save vvddc#branch " + " ".join(f"v({flop_node(net)})" for _, _, net in flops)
        elif line.startswith("print ctrl_uw"):
            lines += [f"meas tran state_x{index} find v({flop_node(net)}) at={check_ns:g}n"
                      for index, _, net in flops]
        lines.append(line)
    return "\n".join(lines) + "\n"


def conversion_deck(bench_text, waveform, flops, shift, window_ns):
    """The cells deck started inside a row, every flip-flop preset to its state in the activity run.

    The deck's time 0 is the tick shift of the activity run, in the clock's
    low phase, where the slave latches hold and the masters follow D.
    """
    tick_ns = waveform.tick_s * 1e9
    presets = []
    for index, instance, _ in flops:
        state = waveform.value_at(waveform.code(f"{SCOPE}/{instance}", "Q"), shift)
        if state not in ("0", "1"):
            raise SimulationError(f"flip-flop {instance} is {state} at the preset")
        high, low = (VDDD, 0.0) if state == "1" else (0.0, VDDD)
        presets.append(f".ic v(xctrl.x{index}.net5)={high} v(xctrl.x{index}.net2)={low} "
                       f"v(xctrl.x{index}.net1)={low}")

    comp = waveform.code(SCOPE, "comp")
    level = VDDD if waveform.value_at(comp, shift) == "1" else 0.0
    points = [f"0 {level}"]
    for time, value in waveform.changes[comp]:
        if shift < time < shift + window_ns[1] / tick_ns:
            at_ns = (time - shift) * tick_ns
            points.append(f"{at_ns:g}n {level}")
            level = VDDD if value == "1" else 0.0
            points.append(f"{at_ns + 1:g}n {level}")

    lines = []
    for line in bench_text.splitlines():
        words = line.split()
        if not lines:
            line = "* Controller cells over a window of the conversion"
        elif words[:1] == ["vrst"]:
            line = f"vrst rst_n 0 {VDDD}"
        elif words[:1] == ["vcomp"]:
            line = f"vcomp comp 0 pwl({' '.join(points)})"
        elif line.startswith(".csparam t_from="):
            line = f".csparam t_from={window_ns[0]:g}n"
        elif line.startswith(".csparam t_to="):
            line = f".csparam t_to={window_ns[1]:g}n"
        elif line.startswith("* Reset released"):
            line = "* Reset long released, comparator from the activity run"
        elif line.startswith("* Window of the wait"):
            line = "* Window of the conversion after two and a half settling cycles"
        elif line.startswith(".control"):
            lines += ["* Flip-flops preset to the activity run"] + presets + [""]
        lines.append(line)
    return "\n".join(lines) + "\n"


def partial_window(log, start, period, tick_ns):
    """The whole cycles that a stopped transient averaged, as (start, stop, uW), or None."""
    match = re.search(rf"^ctrl_uw\s*=\s*({NUMBER})\s+from=\s*({NUMBER})\s+to=\s*({NUMBER})", log, re.M)
    if not match:
        return None
    value, begin_s, end_s = (float(group) for group in match.groups())
    cycles = int((end_s - begin_s) * 1e9 / tick_ns // period)
    return (start, start + cycles * period, value) if cycles > 0 else None


def state_errors(figures, waveform, flops, shift, check_ns):
    """Flip-flops whose transient state at the window's end differs from the activity run."""
    tick = shift + round(check_ns * 1e-9 / waveform.tick_s)
    errors = []
    for index, instance, _ in flops:
        name = f"state_x{index}"
        if name not in figures:
            raise SimulationError(f"the conversion deck printed no {name}")
        expected = waveform.value_at(waveform.code(f"{SCOPE}/{instance}", "Q"), tick)
        if (figures[name] > VDDD / 2) != (expected == "1"):
            errors.append(instance)
    return errors


def record(folder, root, routed=None):
    """Estimate and transient of the kit cells over the wait and the conversion, and the row estimate."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    kit = pdk_root()
    waveform = simulate_activity(folder, root, kit)
    liberty = write_liberty(folder, kit)
    period = clock_period(waveform)
    tick_ns = waveform.tick_s * 1e9

    # Windows in ticks of the activity run
    ramp_go = waveform.rising(SCOPE, "ramp_go")[0]
    conversion_start = ramp_go + (TURN_CODE - CONVERSION_LEAD_CYCLES) * period
    windows = {
        "wait": tuple(round(ns / tick_ns) for ns in WAIT_WINDOW_NS),
        "conversion": (conversion_start, conversion_start + CONVERSION_CYCLES * period),
        "row": row_window(waveform),
    }
    estimates = {}
    for name, (start, stop) in windows.items():
        (folder / f"{name}.vcd").write_text(window_vcd(waveform, start, stop))
        estimates[name] = estimate_power(folder, root, liberty, f"{name}.vcd")["total_uw"]
        estimates[f"{name}_kit"] = estimate_power(folder, root, kit / LIBERTY, f"{name}.vcd",
                                                  stem=f"{name}_kit")["total_uw"]
    estimates["row_wire"] = estimate_power(folder, root, liberty, "row.vcd", "1k")["total_uw"]

    # The routed design of the flow, with its clock tree and extracted wires
    if routed:
        routed = Path(routed).resolve()
        gates, spef = routed / "6_final.v", routed / "6_final.spef"
        if not spef.exists():
            raise SimulationError(f"{spef} is missing; run make flow")
        (folder / "routed").mkdir(exist_ok=True)
        routed_run = simulate_activity(folder / "routed", root, kit, gates=gates)
        for name, (start, stop) in (("wait", windows["wait"]), ("row", row_window(routed_run))):
            (folder / "routed" / f"{name}.vcd").write_text(window_vcd(routed_run, start, stop))
            estimates[f"{name}_routed"] = estimate_power(folder / "routed", root, liberty, f"{name}.vcd",
                                                         gates=gates, spef=spef)["total_uw"]

    # Transients of the kit cells over the same windows, each ending with a check of every flip-flop
    netlist = root / CELL_NETLIST
    bench = (root / CELLS_DECK).read_text()
    flops = flip_flops(netlist.read_text(), (root / GATES).read_text())
    shift = conversion_start - round(SETTLE_CYCLES * period)
    window_ns = (SETTLE_CYCLES * period * tick_ns, (SETTLE_CYCLES + CONVERSION_CYCLES) * period * tick_ns)
    decks = {
        "wait": (with_state_checks(bench, flops, WAIT_WINDOW_NS[1] - 10, netlist), 0, WAIT_WINDOW_NS[1] - 10),
        "conversion": (with_state_checks(conversion_deck(bench, waveform, flops, shift, window_ns),
                                         flops, window_ns[1] - 10, netlist), shift, window_ns[1] - 10),
    }
    shutil.copy(kit / "ihp-sg13g2/libs.tech/ngspice/.spiceinit", folder / ".spiceinit")
    env = dict(os.environ, PDK="ihp-sg13g2")
    processes = {name: start_deck(folder, f"{name}_cells", text, env) for name, (text, _, _) in decks.items()}
    transients, cpu_s, stops, errors = {}, {}, {}, {}
    for name, process in processes.items():
        returncode, cpu_s[name] = collect_deck(process)
        log = (folder / f"{name}_cells.log").read_text(errors="replace")
        stop = re.search(r"Timestep too small; time = (\S+), timestep = \S+: trouble with node \"([^\"]+)\"", log)
        if stop:
            stops[name] = (float(stop.group(1)) * 1e6, stop.group(2))
            partial = partial_window(log, windows[name][0], period, tick_ns)
            if partial:
                start, stop_tick, transients[f"{name}_part"] = partial
                (folder / f"{name}_part.vcd").write_text(window_vcd(waveform, start, stop_tick))
                estimates[f"{name}_part"] = estimate_power(folder, root, liberty, f"{name}_part.vcd")["total_uw"]
                windows[f"{name}_part"] = (start, stop_tick)
            continue
        if returncode != 0:
            raise SimulationError(f"ngspice failed on {name}_cells.sp; see {name}_cells.log")
        figures = parse_figures(log, f"{name}_cells.sp")
        (transients[name],) = require(figures, ["ctrl_uw"], f"{name}_cells.sp")
        _, deck_shift, check_ns = decks[name]
        errors[name] = state_errors(figures, waveform, flops, deck_shift, check_ns)
    result = {
        "estimates": estimates,
        "transients": transients,
        "stops": stops,
        "cpu_s": cpu_s,
        "state_errors": errors,
        "flops": len(flops),
        "windows_us": {name: ((start * tick_ns) / 1e3, (stop * tick_ns) / 1e3)
                       for name, (start, stop) in windows.items()},
    }
    for name, value in sorted(estimates.items()):
        print(f"estimate_{name}_uw = {value:.3f}")
    for name, value in result["transients"].items():
        print(f"transient_{name}_uw = {value:.3f}")
    for name, (time_us, node) in stops.items():
        print(f"power: the {name} transient stopped with timestep too small at {time_us:.4f} us on {node}")
    for name, wrong in errors.items():
        print(f"{name}_state_errors = {len(wrong)}")
    return result


def record_text(result):
    """The record of the comparison, as doc/records keeps it."""
    estimates = result["estimates"]
    transients = result["transients"]
    windows = result["windows_us"]

    def span(name):
        start, stop = windows[name]
        return f"{start:.2f} to {stop:.2f} us", round((stop - start) / 0.1)

    def row(name, label):
        times, cycles = span(name)
        if name in transients:
            transient, ratio = f"{transients[name]:.2f}", f"{estimates[name] / transients[name]:.3f}"
        else:
            transient, ratio = "stopped", "none"
        return (f"   * - {label}, {times}\n     - {cycles}\n"
                f"     - {estimates[name]:.2f}\n     - {estimates[name + '_kit']:.2f}\n"
                f"     - {transient}\n     - {ratio}\n"
                f"     - {result['cpu_s'][name] / 60:.1f}\n")

    notes = []
    for name, (time_us, node) in result["stops"].items():
        note = (f"The {name} transient stopped with timestep too small on {node} at {time_us:.3f} us "
                "of its run, so its window has no full figure.")
        if f"{name}_part" in transients:
            times, cycles = span(f"{name}_part")
            part = f"{name}_part"
            note += (f" Over the {cycles} whole cycles before the stop ({times}) it averaged "
                     f"{transients[part]:.2f} uW, against {estimates[part]:.2f} uW from the estimate "
                     f"over the same cycles ({estimates[part] / transients[part]:.3f} of the transient).")
        notes.append(note)
    for name, wrong in result["state_errors"].items():
        if wrong:
            notes.append(f"In the {name} transient {len(wrong)} of the {result['flops']} flip-flops ended "
                         f"in another state than in the activity run ({', '.join(wrong)}), so that "
                         "window is not a valid comparison.")
        else:
            notes.append(f"In the {name} transient every one of the {result['flops']} flip-flops ended "
                         "in its state of the activity run.")
    row_times, row_cycles = span("row")
    return f"""Controller power
================

The power bench takes the controller's share of active power from the kit's Liberty figures
(sg13g2_stdcell, typical, 1.2 V, 25 C) under the switching activity of the synthesised netlist.
Icarus runs the netlist with the kit's cell models from reset release through rows 0 and 1, with the
comparator turning at code {TURN_CODE}. OpenSTA then reads the netlist, the Liberty file and the VCD
of one window and reports the power. Each output carries the input of one sg13g2_inv_1, the clock
and the inputs have 0.6 ns edges (20 to 80 %), and wires are left out, as in the transient below.
Each input pin's internal power group without a condition is limited to the states that the pin's
conditional groups leave out (Design notes, Whole macro).

Over row 0 ({row_times}, the {row_cycles} cycles before the first VALID) the estimate is
{estimates["row"]:.2f} uW, which is the power bench's ctrl_row_uw. The Liberty's default wire-load
model (1k) raises it to {estimates["row_wire"]:.2f} uW.{routed_text(estimates)}

Comparison with the kit cells
-----------------------------

The table compares the estimate with a transient of the controller's kit cells in ngspice (tt, 1.2
V, 27 C, a 10 MHz clock with 1 ns edges through 50 ohm) over the same windows of the same stimulus.
The supply current of the controller alone is averaged, because the load inverters have a supply of
their own. The wait window starts two cycles after the reset synchroniser lets go. The conversion
window holds the comparator's turn {CONVERSION_LEAD_CYCLES} cycles in, and its transient starts
{SETTLE_CYCLES} cycles earlier with every flip-flop preset to its state in the activity run. Each
transient prints the flip-flops' outputs 10 ns before its window ends, and these are compared with
the activity run.

.. list-table::
   :header-rows: 1

   * - Window (activity run time)
     - Cycles
     - Estimate, uW
     - Estimate, Liberty as supplied, uW
     - Transient, uW
     - Estimate / transient
     - Transient CPU, minutes
{row("wait", "Wake-up wait")}{row("conversion", "Conversion")}
{" ".join(notes)}

You make this record with ``make power-record``, which runs ``python3 -m fractia.power --record
build/power_record`` and copies this text here. The estimate takes about a second, and the two
transients run side by side. The routed design joins the record when ``make flow`` has been run with
the same OUT.
"""


def routed_text(estimates):
    if "row_routed" not in estimates:
        return ""
    return (" The routed design of the flow (``make flow``), run through the same testbench and read with its "
            "own SPEF, gives {:.2f} uW over the wait window and {:.2f} uW over row 0, mostly in its clock tree."
            .format(estimates["wait_routed"], estimates["row_routed"]))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--record", metavar="FOLDER",
                        help="compare the estimate with the kit cells in ngspice, outside sign-off")
    parser.add_argument("--routed", metavar="RESULTS",
                        help="the flow's results folder, whose routed netlist and SPEF the record adds")
    arguments = parser.parse_args(argv)
    if arguments.record:
        try:
            result = record(arguments.record, Path.cwd(), arguments.routed)
        except (OSError, SimulationError) as error:
            print(f"fractia.power: {error}", file=sys.stderr)
            return 1
        (Path(arguments.record) / "result.json").write_text(json.dumps(result, indent=1))
        (Path(arguments.record) / "controller_power.rst").write_text(record_text(result))
        return 0
    return bench()


def bench():
    try:
        header, netlist, folder = environment()
        root = Path.cwd()
        kit = pdk_root()
        listed = listed_cells(netlist)
        write_spiceinit(folder)

        # Estimate the controller while the macro deck runs
        process = start_deck(folder, "macro_row", macro_deck(header, netlist, listed, root))
        try:
            controller = controller_row(folder, root, kit)
        except (OSError, SimulationError):
            process.kill()
            raise
        macro = finish_deck(folder, "macro_row", process)
        vdda_uw, vddd_uw, row_us = require(macro, ["macro_vdda_uw", "macro_vddd_uw", "row_us"], "macro_row")
        if not 48.0 < row_us < 49.0:
            raise SimulationError(f"row 0 lasted {row_us:.2f} us, not 484 cycles")
    except (OSError, SimulationError) as error:
        print(f"fractia.power: {error}", file=sys.stderr)
        return 1

    print(f"macro_vdda_uw = {vdda_uw:.3f}")
    print(f"macro_vddd_uw = {vddd_uw:.3f}")
    print(f"ctrl_row_cycles = {controller['ctrl_row_cycles']:.0f}")
    print(f"ctrl_clock_mhz = {controller['ctrl_clock_mhz']:.3f}")
    print(f"ctrl_output_load_ff = {controller['ctrl_output_load_ff']:.3f}")
    print(f"ctrl_row_uw = {controller['ctrl_row_uw']:.3f}")
    print(f"active_uw = {vdda_uw + vddd_uw + controller['ctrl_row_uw']:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
