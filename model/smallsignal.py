import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))

from wrdata import MeasureError, format_figure  # noqa: E402

DECK = ROOT / "model" / "decks" / "operating_point.sp"
TESTER_CAPACITANCE = 20.5e-12          # 20 pF of tester and 0.5 pF of bond pad, as in the fixture
TESTER_RESISTANCE = 100e3

MOS = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(sg13_hv_[np]mos)\b", re.I)
CMIM = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+cap_cmim\b", re.I)
WIRE = re.compile(r"^(c\S*)\s+(\S+)\s+(\S+)\s+([0-9.]+(?:e[-+]?\d+)?)([a-z]*)\s*$", re.I)
VALUE = re.compile(r"^(@\S+)\s+=\s+([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)
SUFFIX = {"": 1.0, "f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}

MOS_VALUES = ("gm", "gmb", "gds", "cgg", "cdd", "css", "cgsol", "cgdol", "cjd", "cjs")

# The core's nodes as the operating-point deck names them (daymux closes fb onto inn).
PORT_VECTORS = {"inp": "xdut.xopen.muxout", "inn": "xdut.fb", "out": "xdut.fb", "vbp": "xdut.xopen.vbp",
                "x": "xdut.xopen.x", "g": "xdut.xopen.g", "a": "xdut.xopen.a", "vdd": "xdut.xopen.vdd_core"}
VOLTAGE = re.compile(r"^v\((\S+)\)\s+=\s+([-+]?\d[\d.]*(?:e[-+]?\d+)?)\s*$", re.I)


def subcircuit(text, name):
    """The element lines of one .subckt, continuation lines joined and comments dropped."""
    lines = []
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
        elif inside and words[0].lower() == ".ends":
            return lines
        elif inside and words[0].startswith("+") and lines:
            lines[-1] += " " + line.split("$")[0].lstrip("+ ").rstrip()
        elif inside and not line.startswith("*"):
            lines.append(line.split("$")[0].strip())
    raise MeasureError(f"no complete .subckt {name} in the netlist")


def core_subcircuit(text):
    return subcircuit(text, "core")


def parse_core(text):
    devices, capacitors, wires = [], [], []
    for line in core_subcircuit(text):
        if match := MOS.match(line):
            name, drain, gate, source, bulk, model = match.groups()
            if drain == gate == source:
                continue                                    # shorted dummy
            devices.append({"name": name.lower(), "d": drain, "g": gate, "s": source, "b": bulk,
                            "type": model[-4:].lower()})
        elif match := CMIM.match(line):
            capacitors.append({"name": match[1].lower(), "plus": match[2], "minus": match[3]})
        elif match := WIRE.match(line):
            suffix = match[5].lower()
            if suffix not in SUFFIX:
                raise MeasureError(f"unread capacitor value: {line}")
            wires.append((match[2], match[3], float(match[4]) * SUFFIX[suffix]))
    if not devices:
        raise MeasureError("no sg13_hv device in the core")
    return devices, capacitors, wires


def pick(devices, kind, gate, ends):
    found = [device for device in devices
             if device["type"] == kind and device["g"] == gate and {device["d"], device["s"]} == set(ends)]
    if not found:
        raise MeasureError(f"no {kind} device with gate {gate} between {ends[0]} and {ends[1]}")
    return found


def groups(devices, capacitors):
    named = {
        "pair": pick(devices, "pmos", "inp", ("x", "cs")),
        "split_upper": pick(devices, "nmos", "g", ("x", "a")),
        "split_lower": pick(devices, "nmos", "g", ("a", "vss")),
        "output_nmos": pick(devices, "nmos", "x", ("out", "vss")),
        "output_pmos": pick(devices, "pmos", "vbp", ("out", "vdd")),
    }
    compensation = [capacitor for capacitor in capacitors if {capacitor["plus"], capacitor["minus"]} == {"a", "out"}]
    if len(compensation) != 1:
        raise MeasureError(f"expected one cap_cmim between a and out, found {len(compensation)}")
    return named, compensation[0]


def device_path(device):
    return f"n.xdut.xopen.xcore.{device['name']}.nsg13_hv_{device['type']}"


def capacitor_path(capacitor):
    return f"c.xdut.xopen.xcore.{capacitor['name']}.c1"


def node_vector(node):
    return PORT_VECTORS.get(node, f"xdut.xopen.xcore.{node}")


def control(devices, capacitor):
    lines = [".control", "op"]
    for device in devices:
        lines += [f"print @{device_path(device)}[{value}]" for value in MOS_VALUES]
    nodes = sorted({device[name] for device in devices for name in ("d", "s")} - {"vss"})
    lines += [f"print v({node_vector(node)})" for node in nodes]
    lines += [f"print @{capacitor_path(capacitor)}[capacitance]", ".endc"]
    return "\n".join(lines)


def printed_voltages(log):
    """Every node voltage that the operating point printed, by its vector name."""
    printed = {}
    for line in log.splitlines():
        if match := VOLTAGE.match(line.strip()):
            printed[match[1].lower()] = float(match[2])
    return printed


def read_voltages(log):
    """Node voltages of the core by node name, vss at 0 V."""
    printed = printed_voltages(log)
    voltages = {"vss": 0.0}
    for node in set(PORT_VECTORS) | {name.rsplit(".", 1)[1] for name in printed if name.startswith("xdut.xopen.xcore.")}:
        if node_vector(node) in printed:
            voltages[node] = printed[node_vector(node)]
    return voltages


def forward(device, voltages):
    """The device with its drain on the side that the model treats as the drain.

    The model prints every value with the drain at the higher voltage for an NMOS and the lower
    for a PMOS, whichever way round the netlist (an extraction above all) lists the two ends.
    """
    drain, source = device["d"], device["s"]
    try:
        vd, vs = voltages[drain], voltages[source]
    except KeyError as missing:
        raise MeasureError(f"the operating point printed no voltage of {missing}") from None
    if (vd < vs) if device["type"] == "nmos" else (vd > vs):
        return dict(device, d=source, s=drain)
    return device


def read_values(log):
    values = {}
    for line in log.splitlines():
        if match := VALUE.match(line.strip()):
            values[match[1].lower()] = float(match[2])
    return values


def node_capacitance(node, devices, values, wires):
    """Device capacitance on a node from the operating point, plus the extracted wiring on it."""
    total = 0.0
    for device in devices:
        path = device_path(device)
        if device["g"] == node:
            total += values[f"@{path}[cgg]"] + values[f"@{path}[cgsol]"] + values[f"@{path}[cgdol]"]
        if device["d"] == node:
            total += values[f"@{path}[cdd]"] + values[f"@{path}[cgdol]"] + values[f"@{path}[cjd]"]
        if device["s"] == node:
            total += values[f"@{path}[css]"] + values[f"@{path}[cgsol]"] + values[f"@{path}[cjs]"]
    total += sum(value for first, second, value in wires if node in (first, second))
    return total


def small_signal(devices, capacitor, wires, values, voltages=None):
    """gm1, gm2, gmp, R1, R2, C1, CA, CL and Cc as the split-length equations use them.

    With the node voltages, each device is first turned the way round that its printed values
    assume; without them, it is taken as listed.
    """
    if voltages is not None:
        devices = [forward(device, voltages) for device in devices]
    named, _ = groups(devices, [capacitor])

    def total(group, value):
        try:
            return sum(values[f"@{device_path(device)}[{value}]"] for device in named[group])
        except KeyError as missing:
            raise MeasureError(f"the operating point printed no {missing}") from None

    # The upper split device is degenerated by the triode one below a, as a cascode.
    upper_resistance = 1 / total("split_upper", "gds")
    lower_resistance = 1 / total("split_lower", "gds")
    split_resistance = upper_resistance * (1 + (total("split_upper", "gm") + total("split_upper", "gmb"))
                                           * lower_resistance) + lower_resistance
    try:
        capacitance = values[f"@{capacitor_path(capacitor)}[capacitance]"]
        c1 = node_capacitance("x", devices, values, wires)
        ca = node_capacitance("a", devices, values, wires)
        cl = node_capacitance("out", devices, values, wires) + TESTER_CAPACITANCE
    except KeyError as missing:
        raise MeasureError(f"the operating point printed no {missing}") from None
    return {
        "gm1": total("pair", "gm"),
        "gm2": total("output_nmos", "gm"),
        "gmp": total("split_upper", "gm"),
        "r1": 1 / (total("pair", "gds") + 1 / split_resistance),
        "r2": 1 / (total("output_nmos", "gds") + total("output_pmos", "gds") + 1 / TESTER_RESISTANCE),
        "c1": c1,
        "ca": ca,
        "cl": cl,
        "cc": capacitance,
    }


def operating_point(header, netlist, folder, mode, control_text, name):
    """The port's operating point at 1.0 V in one mode with the given control block; the log."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = DECK.read_text()
    deck = deck.replace("HEADER", str(header)).replace("NETLIST", str(netlist)).replace("ROOT", str(ROOT))
    deck = deck.replace(".param mode=1", f".param mode={mode}")
    deck = deck.replace(".end\n", control_text + "\n.end\n")
    (folder / f"{name}.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or re.search(r"^\s*error|simulation interrupted|no convergence", log, re.I | re.M):
        raise MeasureError(f"{name}: ngspice failed, see {folder / (name + '.log')}")
    return log


def run(header, netlist, folder, mode):
    """Operating point of the port at 1.0 V in one mode, with the core of the netlist."""
    devices, capacitors, wires = parse_core(Path(netlist).read_text())
    _, capacitor = groups(devices, capacitors)
    log = operating_point(header, netlist, folder, mode, control(devices, capacitor),
                          f"operating_point_{'fast' if mode else 'slow'}")
    return small_signal(devices, capacitor, wires, read_values(log), read_voltages(log))


UNITS = {"gm1": ("us", 1e6), "gm2": ("ms", 1e3), "gmp": ("us", 1e6), "r1": ("mohm", 1e-6),
         "r2": ("kohm", 1e-3), "c1": ("ff", 1e15), "ca": ("ff", 1e15), "cl": ("pf", 1e12), "cc": ("pf", 1e12)}


def main():
    parser = argparse.ArgumentParser(description="small-signal values of the core at the corner's operating point")
    parser.add_argument("--mode", type=int, choices=(0, 1), required=True)
    parser.add_argument("--folder", default=os.environ.get("SIGNOFF_DIR", "."))
    args = parser.parse_args()
    try:
        header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    except KeyError as missing:
        print(f"smallsignal: {missing} is not set", file=sys.stderr)
        return 1
    try:
        values = run(header, netlist, args.folder, args.mode)
    except MeasureError as error:
        print(f"smallsignal: {error}", file=sys.stderr)
        return 1
    mode = "fast" if args.mode else "slow"
    for name, value in values.items():
        unit, scale = UNITS[name]
        print(format_figure(f"{name}_{mode}_{unit}", value * scale))
    return 0


if __name__ == "__main__":
    sys.exit(main())
