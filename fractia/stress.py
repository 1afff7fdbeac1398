# Device voltage stress of a whole-macro run

import argparse
import os
import re
import sys

# terminals that each kit device class takes, in netlist order
DEVICES = {
    "sg13_hv_nmos": ("d", "g", "s", "b"),
    "sg13_hv_pmos": ("d", "g", "s", "b"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
    "cap_cmim": ("p", "m"),
    "rppd": ("p", "m", "b"),
    "rhigh": ("p", "m", "b"),
}
LINE = re.compile(r"^stress\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")


class StressError(Exception):
    pass


def logical_lines(path):
    # join continuation lines, drop comments and inline $ notes
    if not os.path.isfile(path):
        raise StressError(f"no netlist at {path}")
    lines = []
    with open(path) as netlist:
        for raw in netlist:
            text = raw.split("$", 1)[0].strip().lower()
            if not text or text.startswith("*"):
                continue
            if text.startswith("+") and lines:
                lines[-1] += " " + text[1:].strip()
            else:
                lines.append(text)
    return lines


def read_deck(path):
    """Top-level lines and every subcircuit of a deck and the files it includes."""
    folder = os.path.dirname(os.path.abspath(path))
    subcircuits = {}
    top = []
    pending = [path]
    while pending:
        name = None
        current = pending.pop()
        for line in logical_lines(current):
            words = line.split()
            if words[0] == ".include":
                included = words[1].strip("\"'")
                pending.append(included if os.path.isabs(included) else os.path.join(folder, included))
            elif words[0] == ".subckt":
                name = words[1]
                ports = [word for word in words[2:] if "=" not in word]
                subcircuits[name] = (ports, [])
            elif words[0] == ".ends":
                name = None
            elif name:
                subcircuits[name][1].append(words)
            elif current == path:
                top.append(words)
    return top, subcircuits


def instance_nodes(words):
    # nodes run up to the subcircuit name, which is the last word before any parameter
    plain = [word for word in words[1:] if "=" not in word]
    return plain[:-1], plain[-1]


def flatten(lines, subcircuits, prefix="", mapping=None, depth=0):
    """Every kit device under the given lines as (name, class, nodes by terminal)."""
    if depth > 20:
        raise StressError("subcircuits nest more than 20 deep")
    mapping = mapping or {}
    devices = []
    for words in lines:
        if not words[0].startswith("x"):
            continue
        nodes, model = instance_nodes(words)
        nodes = [mapping.get(node, node if node == "0" or not prefix else f"{prefix}.{node}") for node in nodes]
        name = f"{prefix}.{words[0]}" if prefix else words[0]
        if model in DEVICES:
            terminals = DEVICES[model]
            if len(nodes) < len(terminals):
                raise StressError(f"{name} has {len(nodes)} nodes, {model} takes {len(terminals)}")
            devices.append((name, model, dict(zip(terminals, nodes))))
        elif model in subcircuits:
            ports, body = subcircuits[model]
            if len(ports) != len(nodes):
                raise StressError(f"{name} gives {len(nodes)} nodes to {model}, which has {len(ports)} ports")
            devices.extend(flatten(body, subcircuits, name, dict(zip(ports, nodes)), depth + 1))
        else:
            raise StressError(f"{name} instantiates {model}, which is neither a subcircuit nor a kit device")
    return devices


def voltage(node):
    return "0" if node == "0" else f"v({node})"


def control(devices, windows, tran, settings=()):
    """The control section that prints each device's largest voltages in each window."""
    nodes = sorted({node for _, _, terminals in devices for node in terminals.values()} - {"0"})
    lines = [".control", "set num_threads=1", *settings, "save " + " ".join(nodes), tran]
    for label, start, stop in windows:
        lines.append(f"let inside = (time ge {start}) * (time le {stop})")
        for name, model, terminals in devices:
            if "g" in terminals:
                drain, gate, source = (voltage(terminals[key]) for key in "dgs")
                lines.append(f"let across = vecmax(abs({drain} - {source}) * inside)")
                lines.append(f"let gate = vecmax(abs({gate} - {source}) * inside)")
                lines.append(f"let gate = max(gate, vecmax(abs({gate} - {drain}) * inside))")
            else:
                lines.append(f"let across = vecmax(abs({voltage(terminals['p'])} - {voltage(terminals['m'])}) * inside)")
                lines.append("let gate = 0")
            lines.append(f'echo "stress {name} {model} {label} $&across $&gate"')
    lines += [".endc", ".end"]
    return "\n".join(lines)


def stress_deck(run_deck, windows):
    """The run's deck with its own control section replaced by the stress one."""
    top, subcircuits = read_deck(run_deck)
    devices = flatten(top, subcircuits)
    if not devices:
        raise StressError(f"{run_deck} holds no kit device")
    with open(run_deck) as deck:
        text = deck.read()
    head, _, rest = text.partition("\n.control")
    if not rest:
        raise StressError(f"{run_deck} has no control section")
    tran = next((line.strip() for line in rest.splitlines() if line.strip().lower().startswith("tran ")), None)
    if tran is None:
        raise StressError(f"{run_deck} runs no transient")
    # keep the run's own simulator settings, such as its truncation tolerance
    settings = [line.strip() for line in rest.split(".endc", 1)[0].splitlines()
                if line.strip().lower().startswith("set ") and "num_threads" not in line]
    tail = rest.split(".endc", 1)[1] if ".endc" in rest else ""
    params = "\n".join(line for line in tail.splitlines() if line.strip().lower().startswith(".param"))
    return "\n".join([head, params, control(devices, windows, tran, settings)]) + "\n", len(devices)


def read_stress(path):
    """Largest voltages by device class and window from the stress run's log."""
    if not os.path.isfile(path):
        raise StressError(f"no stress log at {path}")
    worst = {}
    count = 0
    with open(path) as log:
        for line in log:
            if not line.startswith("stress "):
                continue
            match = LINE.match(line)
            if not match:
                raise StressError(f"unreadable stress line: {line.strip()}")
            name, model, window, across, gate = match.groups()
            try:
                values = (float(across), float(gate))
            except ValueError:
                raise StressError(f"{name} in {window} printed '{across}' and '{gate}', not numbers") from None
            count += 1
            entry = worst.setdefault((model, window), [0.0, "", 0.0, ""])
            if values[0] > entry[0]:
                entry[0:2] = [values[0], name]
            if values[1] > entry[2]:
                entry[2:4] = [values[1], name]
    if not count:
        raise StressError(f"{path} holds no stress line; the run may have stopped")
    return worst


def table(worst, windows):
    rows = ["| Class | Window | Largest drain-source (V) | Device | Largest gate-source (V) | Device |",
            "|---|---|---|---|---|---|"]
    for model in sorted({model for model, _ in worst}):
        for window in windows:
            if (model, window) not in worst:
                raise StressError(f"no {model} figure in window {window}")
            across, across_name, gate, gate_name = worst[(model, window)]
            gate_text = f"{gate:.3f}" if model in ("sg13_hv_nmos", "sg13_hv_pmos", "sg13_lv_nmos", "sg13_lv_pmos") else ""
            rows.append(f"| {model} | {window} | {across:.3f} | {across_name} | {gate_text} | "
                        f"{gate_name if gate_text else ''} |")
    return "\n".join(rows)


def parse_window(text):
    label, start, stop = text.split(":")
    return label, start, stop


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m fractia.stress")
    commands = parser.add_subparsers(dest="command", required=True)
    deck = commands.add_parser("deck", help="write the stress deck for a run's deck")
    deck.add_argument("run_deck")
    deck.add_argument("out")
    deck.add_argument("--window", action="append", type=parse_window, required=True,
                      help="label:start:stop in seconds")
    report = commands.add_parser("report", help="tabulate a stress run's log")
    report.add_argument("log")
    report.add_argument("--window", action="append", required=True, help="window labels in order")
    args = parser.parse_args(argv)

    try:
        if args.command == "deck":
            print(f"stress: reading {args.run_deck}", file=sys.stderr)
            text, count = stress_deck(args.run_deck, args.window)
            with open(args.out, "w") as out:
                out.write(text)
            print(f"stress: wrote {args.out} for {count} devices", file=sys.stderr)
        else:
            print(f"stress: reading {args.log}", file=sys.stderr)
            print(table(read_stress(args.log), args.window))
    except StressError as error:
        print(f"stress: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
