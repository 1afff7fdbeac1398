# Model against the transistors

import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

from fractia import gain, model

GAIN_DECK = "benches/gain.sp"
COMPARATOR_DECK = "benches/comparator.sp"
CTIA_DECK = "benches/model_ctia.sp"
SH_DECK = "benches/model_sh.sp"
PIXEL_SCHEMATIC = "design/pixel.spice"
SAMPLE_HOLD_SCHEMATIC = "design/sample_hold.spice"
PARAMETERS_NAME = "model_parameters.json"
LOW_PHOTO_A = 0.3e-9
HIGH_PHOTO_A = 1.05e-9
MID_SWING_V = model.PEDESTAL_SWING_V + model.FULL_SWING_V / 2
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

class BenchError(Exception):
    pass


def spiceinit_lines(pdk_root):
    # resolve the kit's osdi lines, because the header loads no OSDI models
    path = os.path.join(pdk_root, "ihp-sg13g2", "libs.tech", "ngspice", ".spiceinit")
    if not os.path.isfile(path):
        raise BenchError(f"no kit .spiceinit at {path}")
    lines = ["set num_threads=1"]
    with open(path) as handle:
        for line in handle:
            words = line.split()
            if words and words[0] == "osdi":
                target = " ".join(words[1:]).strip("'\"")
                target = target.replace("$PDK_ROOT", pdk_root).replace("$PDK", "ihp-sg13g2")
                if not os.path.isfile(target):
                    raise BenchError(f"osdi model {target} is missing")
                lines.append(f"osdi {target}")
    if len(lines) != 5:
        raise BenchError(f"expected four osdi lines in {path}, found {len(lines) - 1}")
    return lines


def subcircuit(text, name):
    # join continuation lines and return the ports and devices of one subcircuit
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    ports, devices, inside = None, [], False
    for line in joined:
        words = line.split("$")[0].split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() == name:
            ports, inside = [word.lower() for word in words[2:]], True
        elif keyword == ".ends" and inside:
            return ports, devices
        elif inside:
            devices.append([word.lower() for word in words])
    raise BenchError(f"the netlist has no subcircuit {name}")


def pixel_source(netlist):
    # take pixel_core from the netlist, else from the schematic beside an extracted column
    try:
        if "pixel_core" in gain.subcircuits(netlist):
            return netlist
        path = os.path.abspath(PIXEL_SCHEMATIC)
        if "pixel_core" not in gain.subcircuits(path):
            raise BenchError(f"{path} holds no pixel_core")
    except gain.MeasurementError as error:
        raise BenchError(str(error)) from None
    return path


def pixel_feedback(path, area_f_per_um2):
    # find the pixel_core's own MIM from x to col
    try:
        mim, _ = gain.capacitors(gain.subcircuits(path).get("pixel_core", []), "x", "col", area_f_per_um2)
    except gain.MeasurementError as error:
        raise BenchError(str(error)) from None
    if len(mim) != 1:
        raise BenchError(f"pixel_core in {path} has {len(mim)} cap_cmim from x to col, expected one")
    return mim[0]


def input_replica(text):
    # copy the pixel's input device and its cascode onto pix
    ports, devices = subcircuit(text, "pixel_core")
    if "gate" not in ports:
        raise BenchError("pixel_core has no gate port")
    inputs = [d for d in devices if d[0].startswith("x") and len(d) > 5 and d[2] == "gate"]
    if len(inputs) != 1:
        raise BenchError(f"pixel_core has {len(inputs)} devices on its gate port, expected one")
    device = inputs[0]
    cascodes = [d for d in devices if d[0].startswith("x") and len(d) > 5 and d[3] == device[1] and d is not device]
    if len(cascodes) != 1:
        raise BenchError("pixel_core has no single cascode above its input device")
    cascode = cascodes[0]
    return "\n".join([
        "Xrin rn1 pix 0 0 " + " ".join(device[5:]),
        "Xrcas vdda " + cascode[2] + " rn1 0 " + " ".join(cascode[5:]),
    ])


def hold_capacitors(text):
    # find the units of C1 (g to the track side) and C2 (g to the hold side) by their neighbours
    ports, devices = subcircuit(text, "sh_network")
    if len(ports) < 4:
        raise BenchError("sh_network has too few ports")
    column, output, node = ports[0], ports[2], ports[3]
    sizes = {"c1": [], "c2": []}
    for device in devices:
        if "cap_cmim" not in device or node not in device[1:3]:
            continue
        other = device[2] if device[1] == node else device[1]
        params = dict(word.split("=", 1) for word in device if "=" in word)
        size = (gain.spice_number(params["w"]), gain.spice_number(params["l"]))
        neighbours = [d for d in devices if d is not device and other in d[1:5]]
        if any(column in d[1:5] for d in neighbours):
            sizes["c1"].append(size)
        elif any(output in d[1:5] for d in neighbours):
            sizes["c2"].append(size)
        else:
            raise BenchError(f"cap_cmim {device[0]} on g is on neither the track nor the hold side")
    if not sizes["c1"] or not sizes["c2"]:
        raise BenchError("could not tell C1 and C2 apart in sh_network")
    return sizes["c1"], sizes["c2"]


def sample_hold_halves(netlist):
    # take sh_network and sh_amp from the netlist, else from the schematic beside an extracted sample-and-hold
    try:
        with open(netlist) as handle:
            text = handle.read()
    except OSError as error:
        raise BenchError(f"netlist: {error}") from None
    if "sh_network" in listed_cells(netlist):
        return text, ""
    path = Path(SAMPLE_HOLD_SCHEMATIC).resolve()
    halves = unlisted_subcircuits(path, listed_cells(netlist))
    names = {re.match(r"\.subckt\s+(\S+)", block, re.IGNORECASE).group(1).lower() for block in halves}
    if not {"sh_network", "sh_amp"} <= names:
        raise BenchError(f"{path} holds no sh_network and sh_amp")
    return path.read_text(), "\n".join(halves)


def check_replica(deck, pixel_text):
    # the deck's copy of the input device and cascode must match the pixel it measures
    expected = [line.split() for line in input_replica(pixel_text).splitlines()]
    found = [line.split("$")[0].split() for line in deck.splitlines() if line.split()[:1] in (["Xrin"], ["Xrcas"])]
    if found != expected:
        raise BenchError(f"{CTIA_DECK} has a replica of {found}, where pixel_core gives {expected}")


def read_figures(path, names):
    if not os.path.isfile(path):
        raise BenchError(f"no simulation log at {path}")
    figures = {}
    with open(path) as log:
        for line in log:
            match = FIGURE_LINE.match(line)
            if match and match.group(1) in names:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BenchError(f"{match.group(1)} in {path} is '{match.group(2)}', not a number") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise BenchError(f"{os.path.basename(path)} lacks {', '.join(missing)}")
    bad = [name for name, value in figures.items() if not np.isfinite(value)]
    if bad:
        raise BenchError(f"{os.path.basename(path)} has {', '.join(bad)} not finite")
    return figures


def read_table(path, columns):
    if not os.path.isfile(path):
        raise BenchError(f"no table at {path}")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise BenchError(f"{path} is not a numeric table: {error}") from None
    if data.shape[0] < 10 or data.shape[1] != columns:
        raise BenchError(f"{path} has shape {data.shape}, expected {columns} columns and 10 rows or more")
    return data


def run_deck(folder, name, text, tables=()):
    deck = os.path.join(folder, name + ".sp")
    log = os.path.join(folder, name + ".log")

    # remove old outputs so that a failed run cannot leave a stale table behind
    for path in (log,) + tuple(os.path.join(folder, table) for table in tables):
        if os.path.exists(path):
            os.remove(path)
    with open(deck, "w") as handle:
        handle.write(text)
    print(f"model: running {name}", file=sys.stderr)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", deck], cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise BenchError(f"ngspice stopped with code {result.returncode} on {name}, see {log}")
    return log


def unlisted_subcircuits(path, listed):
    if not path.exists():
        return []
    blocks = re.finditer(r"^\.subckt\s+(\S+).*?^\.ends\b[^\n]*", path.read_text(),
                         re.MULTILINE | re.IGNORECASE | re.DOTALL)
    return [block.group(0) for block in blocks if block.group(1) not in listed]


def listed_cells(netlist):
    return set(re.findall(r"^\.subckt\s+(\S+)", Path(netlist).read_text(), re.MULTILINE | re.IGNORECASE))


def block_deck(path, header, netlist):
    # swap the deck's own design includes for the corner's header and netlist
    with open(path) as handle:
        lines = handle.read().splitlines()
    kept = [line for line in lines if not line.lower().startswith(".include design/")]
    if len(kept) == len(lines):
        raise BenchError(f"{path} includes no design file, so it is not the deck expected")

    # keep the subcircuits of a design file that the netlist lacks, such as the one-output shifter
    try:
        listed = listed_cells(netlist)
    except OSError as error:
        raise BenchError(f"netlist: {error}") from None
    root = Path(path).resolve().parents[1]
    extra = []
    for line in lines:
        if line.lower().startswith(".include design/"):
            extra.extend(unlisted_subcircuits(root / line.split()[1], listed))
    return "\n".join([kept[0], f'.include "{header}"', f'.include "{netlist}"'] + extra + kept[1:]) + "\n"


def ctia_parameters(folder, header, netlist, pixel_path):
    deck = block_deck(CTIA_DECK, header, netlist)
    with open(pixel_path) as handle:
        check_replica(deck, handle.read())
    log = run_deck(folder, "ctia", deck, ("ctia_dc.txt",))
    figures = read_figures(log, ("divider", "divider_phase", "cap_carea"))
    pixel_cfb = pixel_feedback(pixel_path, figures["cap_carea"])
    return ctia_loop(figures, read_table(os.path.join(folder, "ctia_dc.txt"), 4), pixel_cfb)


def ctia_loop(figures, data, pixel_cfb):
    swing = data[:, 0]
    column, gate = data[:, 1], data[:, 3]
    if swing[-1] < model.PEDESTAL_SWING_V + model.FULL_SWING_V:
        raise BenchError(f"the CTIA sweep stopped {swing[-1]:.2f} V above the gate, short of the full swing")

    # take the slope from neighbouring points
    with np.errstate(divide="ignore", invalid="ignore"):
        curve = -np.gradient(column, gate)
    if np.any(curve <= 1) or not np.all(np.isfinite(curve)):
        raise BenchError("the CTIA open-loop gain is not above 1 over the swing")
    divider = figures["divider"]
    if not 0 < divider < 1 or abs(figures["divider_phase"]) > 0.01 * divider:
        raise BenchError(f"the capacitive divider at pix is {divider}, not a real ratio below 1")

    # The divider is that of the deck's own pixel, so Cin comes from its own MIM.
    return {
        "cap_carea": figures["cap_carea"],
        "cin": pixel_cfb * (1.0 / divider - 1.0),
        "ctia_gain": float(np.interp(MID_SWING_V, swing, curve)),
        "ctia_swing_v": swing.tolist(),
        "ctia_gain_curve": curve.tolist(),
    }


def sh_parameters(folder, header, netlist, c1, c2):
    log = run_deck(folder, "sh", block_deck(SH_DECK, header, netlist), ("sh_dc.txt",))
    figures = read_figures(log, ("trip_v", "gate_real", "gate_imag", "out_real", "out_imag", "feedback_cap"))
    return hold_amplifier(figures, read_table(os.path.join(folder, "sh_dc.txt"), 2), c1, c2)


def hold_amplifier(figures, data, c1, c2):
    order = np.argsort(data[:, 1])
    output, inputs = data[order, 1], data[order, 0]
    if np.any(np.diff(output) <= 0) or np.any(np.diff(inputs) >= 0):
        raise BenchError("the sample-and-hold amplifier's transfer is not monotonic and inverting")

    # solve the charge balance on g for its capacitance to ground, with C2 as drawn
    gate_ac = complex(figures["gate_real"], figures["gate_imag"])
    out_ac = complex(figures["out_real"], figures["out_imag"])
    feedback = figures["feedback_cap"]
    if abs(gate_ac) == 0:
        raise BenchError("the sample-and-hold input did not move in the AC run")
    if not 0 <= feedback < c2:
        raise BenchError(f"the amplifier's gate-drain capacitance is {feedback}, out of range")
    feedback_side = c2 + feedback
    node_cap = ((c1 + feedback_side * out_ac) / gate_ac - c1 - feedback_side).real
    return {
        "sh_trip_v": figures["trip_v"],
        "sh_gain": (-out_ac / gate_ac).real,
        "sh_node_cap": node_cap,
        "sh_feedback_cap": feedback,
        "sh_output_v": output.tolist(),
        "sh_input_v": inputs.tolist(),
        "sh_closed_loop": -out_ac.real,
    }


def comparator_lags(folder, header, netlist):
    log = run_deck(folder, "comparator", block_deck(COMPARATOR_DECK, header, netlist))
    figures = read_figures(log, ("delay_low_ns", "delay_high_ns"))
    return figures["delay_low_ns"] * 1e-9, figures["delay_high_ns"] * 1e-9


def feedback(netlist, area_f_per_um2):
    try:
        mim, wiring = gain.feedback_capacitance(netlist, area_f_per_um2)
    except gain.MeasurementError as error:
        raise BenchError(f"netlist: {error}") from None
    return mim + wiring, wiring


def transistor_gain(folder, header, netlist):
    log = run_deck(folder, "gain", block_deck(GAIN_DECK, header, netlist))
    try:
        figures = gain.read_figures(log)
    except gain.MeasurementError as error:
        raise BenchError(str(error)) from None
    cfb, _ = feedback(netlist, figures["cap_carea"])
    ratio = gain.conversion_gain(figures, cfb)
    slope = (figures["held_70_v"] - figures["held_20_v"]) / (figures["photo_70_a"] - figures["photo_20_a"])
    dark = figures["held_20_v"] - slope * figures["photo_20_a"]
    return ratio, dark, figures


def error_pct(model_ratio, transistor_ratio):
    if not transistor_ratio > 0:
        raise BenchError(f"the transistor conversion gain is {transistor_ratio}, not positive")
    return abs(model_ratio - transistor_ratio) / transistor_ratio * 100.0


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "PDK_ROOT")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError(f"{', '.join(missing)} not set; run this through signoff sim")
    values = {name: os.path.abspath(os.environ[name]) for name in names}
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(values[name]):
            raise BenchError(f"{name} names {values[name]}, which does not exist")
    return values


def run():
    env = environment()
    folder, header, netlist = env["SIGNOFF_DIR"], env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    corner = os.environ.get("SIGNOFF_CORNER", "unknown")
    os.makedirs(folder, exist_ok=True)

    # load the kit's OSDI models in every deck of this folder
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("\n".join(spiceinit_lines(env["PDK_ROOT"])) + "\n")

    # read the drawn capacitor units from the netlist, or from the schematic of an extracted block
    text, halves = sample_hold_halves(netlist)
    if halves:
        print(f"model: the sample-and-hold decks take sh_network and sh_amp from {SAMPLE_HOLD_SCHEMATIC}, "
              "because the extracted sample-and-hold is flat", file=sys.stderr)
    try:
        c1_units, c2_units = hold_capacitors(text)
    except (gain.MeasurementError, KeyError) as error:
        raise BenchError(f"netlist: {error}") from None
    pixel_path = pixel_source(netlist)
    if pixel_path != netlist:
        print(f"model: the CTIA deck takes pixel_core from {PIXEL_SCHEMATIC}, because the extracted column is flat",
              file=sys.stderr)

    # take the model's parameters from block runs
    ctia = ctia_parameters(folder, header, netlist, pixel_path)
    cfb, wiring = feedback(netlist, ctia["cap_carea"])
    c1 = sum(gain.mim_capacitance(*size, ctia["cap_carea"]) for size in c1_units)
    c2 = sum(gain.mim_capacitance(*size, ctia["cap_carea"]) for size in c2_units)
    sh = sh_parameters(folder, header, netlist, c1, c2)
    lag_low, lag_high = comparator_lags(folder, header, netlist)
    temperature = float(os.environ.get("SIGNOFF_TEMP", "27"))
    parameters = model.Parameters(
        corner=corner, temperature_c=temperature, cfb=cfb, cin=ctia["cin"],
        ctia_gain=ctia["ctia_gain"], c1=c1, c2=c2, sh_node_cap=sh["sh_node_cap"],
        sh_feedback_cap=sh["sh_feedback_cap"], sh_gain=sh["sh_gain"],
        sh_trip_v=sh["sh_trip_v"], comparator_lag_low_s=lag_low, comparator_lag_high_s=lag_high,
        ctia_swing_v=ctia["ctia_swing_v"], ctia_gain_curve=ctia["ctia_gain_curve"],
        sh_output_v=sh["sh_output_v"], sh_input_v=sh["sh_input_v"],
        source=f"fractia.model_bench at corner {corner}")
    try:
        parameters.check()
    except model.ModelError as error:
        raise BenchError(f"parameters out of range: {error}") from None

    # simulate the transistor conversion gain as the gain bench does
    transistor_ratio, transistor_dark, _ = transistor_gain(folder, header, netlist)
    parameters.pedestal_v = transistor_dark - float(model.held_output(0.0, parameters))
    try:
        model_ratio = model.two_point_ratio(parameters, LOW_PHOTO_A, HIGH_PHOTO_A)
    except model.ModelError as error:
        raise BenchError(f"model: {error}") from None

    with open(os.path.join(folder, PARAMETERS_NAME), "w") as handle:
        handle.write(parameters.to_json() + "\n")
    print(f"model: Cfb {parameters.cfb * 1e15:.3f} fF, Cin {parameters.cin * 1e15:.2f} fF, "
          f"A {parameters.ctia_gain:.0f}, C1 {c1 * 1e15:.1f} fF, Cg {parameters.sh_node_cap * 1e15:.2f} fF, "
          f"Cgd {parameters.sh_feedback_cap * 1e15:.2f} fF, A2 {parameters.sh_gain:.0f}, AC transfer {sh['sh_closed_loop']:.5f}", file=sys.stderr)
    figures = {
        "model_cg_ratio": model_ratio,
        "transistor_cg_ratio": transistor_ratio,
        "cg_error_pct": error_pct(model_ratio, transistor_ratio),
        "model_small_signal_ratio": model.conversion_gain(parameters) * parameters.cfb,
        "cfb_ff": parameters.cfb * 1e15,
        "cfb_wiring_ff": wiring * 1e15,
        "cin_ff": parameters.cin * 1e15,
        "ctia_open_loop_gain": parameters.ctia_gain,
        "sh_open_loop_gain": parameters.sh_gain,
        "sh_node_ff": parameters.sh_node_cap * 1e15,
        "comparator_lag_low_ns": lag_low * 1e9,
        "comparator_lag_high_ns": lag_high * 1e9,
        "dark_level_v": transistor_dark,
    }
    return figures


def main():
    try:
        figures = run()
    except BenchError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
