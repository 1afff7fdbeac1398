"""Write the synthesised controller as a SPICE subcircuit of kit cells."""

import json
import re
import sys
from pathlib import Path

POWER = {"VDD": "vddc", "VSS": "vssd"}


def read_cell_ports(spice_path):
    """Port order of every .subckt in a cell library's SPICE."""
    ports = {}
    text = Path(spice_path).read_text()
    for match in re.finditer(r"^\.subckt\s+(\S+)\s+([^\n]*)$", text, re.MULTILINE | re.IGNORECASE):
        ports[match.group(1)] = match.group(2).split()
    if not ports:
        raise ValueError(f"no .subckt found in {spice_path}")
    return ports


def port_bit_names(module):
    """Net name of every port bit: 'sel' bit 3 is sel3, a one-bit port keeps its name."""
    names = {}
    order = []
    for port, info in module["ports"].items():
        bits = info["bits"]
        for index, bit in enumerate(bits):
            name = port if len(bits) == 1 else f"{port}{index}"
            if isinstance(bit, str):
                raise ValueError(f"port {name} is tied to constant {bit}")
            if bit in names and names[bit] != name:
                raise ValueError(f"ports {names[bit]} and {name} share one net")
            names[bit] = name
            order.append(name)
    return names, order


def write_subckt(netlist_json, spice_path, top):
    design = json.loads(Path(netlist_json).read_text())
    if top not in design.get("modules", {}):
        raise ValueError(f"module {top} not in {netlist_json}")
    module = design["modules"][top]
    cell_ports = read_cell_ports(spice_path)
    names, order = port_bit_names(module)

    def net(bit):
        if isinstance(bit, str):
            raise ValueError(f"constant {bit} reaches a cell pin; map it to a tie cell")
        return names.get(bit, f"n{bit}")

    lines = [f"* {top} mapped onto kit cells, written by fractia.spice_netlist from {Path(netlist_json).name}",
             f".subckt {top} {' '.join(order)} vddc vssd"]
    for index, (name, cell) in enumerate(sorted(module["cells"].items())):
        kind = cell["type"]
        if kind not in cell_ports:
            raise ValueError(f"cell {name} of type {kind} is not a kit cell")
        pins = []
        for pin in cell_ports[kind]:
            if pin in POWER:
                pins.append(POWER[pin])
            elif pin in cell["connections"]:
                bits = cell["connections"][pin]
                if len(bits) != 1:
                    raise ValueError(f"pin {pin} of {name} is {len(bits)} bits wide")
                pins.append(net(bits[0]))
            else:
                raise ValueError(f"pin {pin} of {name} ({kind}) is not connected")
        lines.append(f"x{index} {' '.join(pins)} {kind}")
    lines.append(f".ends {top}")
    return "\n".join(lines) + "\n"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 4:
        print("usage: python3 -m fractia.spice_netlist NETLIST.json CELLS.spice TOP OUT.spice", file=sys.stderr)
        return 2
    netlist_json, spice_path, top, out = argv
    try:
        text = write_subckt(netlist_json, spice_path, top)
    except (OSError, ValueError, KeyError, json.JSONDecodeError) as error:
        print(f"fractia.spice_netlist: {error}", file=sys.stderr)
        return 1
    Path(out).write_text(text)
    print(f"wrote {out} with {text.count(chr(10)) - 3} cells")
    return 0


if __name__ == "__main__":
    sys.exit(main())
