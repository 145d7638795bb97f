import cmath
import math
import re
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TOP = ROOT / "cells" / "daymux.spice"
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import smallsignal  # noqa: E402
from wrdata import MeasureError, format_figure  # noqa: E402

TERMINALS = ("d", "g", "s", "b")
CAPACITANCES = tuple(f"c{row}{column}" for row in "dgsb" for column in "dgsb")
DEVICE_VALUES = ("gm", "gmb", "gds", "cgsol", "cgdol", "cjd", "cjs") + CAPACITANCES

# Blocks of the port in the loop, with the nets of daymux_open on their ports. The decoder only
# holds logic levels, so it is left out.
BLOCKS = {
    "core": {"inp": "muxout", "inn": "inn", "out": "fb", "vbp": "vbp", "x": "x", "g": "g", "a": "a",
             "vdd": "vdd", "vss": "vss"},
    "bias": {"ibias": "ibias", "on": "on", "onb": "onb", "fast": "fast", "fastb": "fastb", "vbp": "vbp",
             "x": "x", "g": "g", "a": "a", "out": "fb", "vdd": "vdd", "vss": "vss"},
    "padnet": {"out": "fb", "pad": "pad", "vdd": "vdd", "vss": "vss"},
    "mux4": {"in0": "in0", "in1": "in1", "in2": "in2", "in3": "in3", "s0": "s0", "s0b": "s0b", "s1": "s1",
             "s1b": "s1b", "s2": "s2", "s2b": "s2b", "s3": "s3", "s3b": "s3b", "park": "park",
             "muxout": "muxout", "vdd": "vdd", "vss": "vss"},
}
INSTANCES = {"core": "xcore", "bias": "xbias", "padnet": "xpadnet", "mux4": "xmux"}
SOURCES = ("in0", "in1", "in2", "in3")                    # each behind the bench's 1 kohm
SOURCE_RESISTANCE = 1e3

# Nets held at AC ground: the supplies, the logic levels and the ibias pin (its diode and 100 pF).
GROUNDED = ("vdd", "vss", "on", "onb", "fast", "fastb", "ibias", "s0", "s0b", "s1", "s1b", "s2", "s2b",
            "s3", "s3b", "park")
INPUT = "inn"
OUTPUT = "fb"
PAD = "pad"

# An eigenvalue of the pencil below this is a root at infinity, seconds.
INFINITE_ROOT = 1e-15
REAL_ROOT = 1e-6  # relative imaginary part taken as numerical noise

WIRE_LOAD = re.compile(r"^(x\S+)\s+(\S+)\s+(\S+)\s+cparasitic\s+c=([0-9.]+)([a-z]*)\s*$", re.I)


def net(block, node):
    """The node's name in the loop: a net of daymux_open, or block.node inside a block."""
    return BLOCKS[block].get(node, f"{block}.{node}")


def vector(name):
    if name in ("fb", "inn"):
        return "xdut.fb"
    if name in ("pad", "ibias", "vdd") + SOURCES:
        return name
    if name == "vss":
        return "0"
    if "." in name:
        block, node = name.split(".", 1)
        return f"xdut.xopen.{INSTANCES[block]}.{node}"
    return f"xdut.xopen.{name}"


def block_devices(text, block):
    devices = []
    for line in smallsignal.subcircuit(text, block):
        if match := smallsignal.MOS.match(line):
            name, drain, gate, source, bulk, model = match.groups()
            if drain == gate == source:
                continue                                    # shorted dummy
            devices.append({"name": name.lower(), "block": block, "type": model[-4:].lower(),
                            "d": net(block, drain), "g": net(block, gate), "s": net(block, source),
                            "b": net(block, bulk)})
    return devices


def device_path(device):
    return f"n.xdut.xopen.{INSTANCES[device['block']]}.{device['name']}.nsg13_hv_{device['type']}"


def wire_loads(text, name, block=None):
    """The wire loads of a block, on the nets of daymux_open: estimated in a schematic, or the
    wiring capacitors of an extraction."""
    loads = []
    for line in smallsignal.subcircuit(text, name):
        if match := WIRE_LOAD.match(line):
            first, second, value, suffix = match[2], match[3], match[4], match[5].lower()
        elif block is not None and (match := smallsignal.WIRE.match(line)):
            first, second, value, suffix = match[2], match[3], match[4], match[5].lower()
        else:
            continue
        if suffix not in smallsignal.SUFFIX:
            raise MeasureError(f"unread wire load: {line}")
        if block is not None:
            first, second = net(block, first), net(block, second)
        loads.append((first, second, float(value) * smallsignal.SUFFIX[suffix]))
    return loads


class Port:
    """The devices, capacitors and wires of the loop, read from the netlist and the top level."""

    def __init__(self, netlist_text, top_text):
        self.devices = []
        for block in BLOCKS:
            self.devices += block_devices(netlist_text, block)
        core_devices, capacitors, core_wires = smallsignal.parse_core(netlist_text)
        _, capacitor = smallsignal.groups(core_devices, capacitors)
        self.capacitor = {"name": capacitor["name"], "plus": net("core", capacitor["plus"]),
                          "minus": net("core", capacitor["minus"])}
        self.wires = [(net("core", first), net("core", second), value) for first, second, value in core_wires]
        self.loads = wire_loads(top_text, "daymux_open")
        if not self.loads:
            raise MeasureError("no wire load in daymux_open")
        for block in BLOCKS:
            if block != "core":
                self.loads += wire_loads(netlist_text, block, block)
        self.nodes = sorted({device[name] for device in self.devices for name in ("d", "s")} | {"pad", "fb"})

    def control(self):
        lines = [".control", "op"]
        for device in self.devices:
            lines += [f"print @{device_path(device)}[{value}]" for value in DEVICE_VALUES]
        lines.append(f"print @c.xdut.xopen.xcore.{self.capacitor['name']}.c1[capacitance]")
        lines += [f"print v({vector(node)})" for node in self.nodes if node != "vss"]
        return "\n".join(lines + [".endc"])


class Network:
    """Admittance G + sC over named nodes, with ground left out."""

    def __init__(self, nodes):
        self.nodes = list(nodes)
        self.index = {node: position for position, node in enumerate(self.nodes)}
        size = len(self.nodes)
        self.conductance = np.zeros((size, size))
        self.capacitance = np.zeros((size, size))

    def stamp(self, matrix, row, column, value):
        if row in self.index and column in self.index:
            matrix[self.index[row], self.index[column]] += value

    def branch(self, matrix, first, second, value):
        for row, column, sign in ((first, first, 1), (second, second, 1), (first, second, -1), (second, first, -1)):
            self.stamp(matrix, row, column, sign * value)

    def reduce_floating(self, keep=()):
        """Removes each node that conducts to nothing, such as the body of an extracted resistor,
        which holds only wiring capacitance. Its voltage is then its capacitive divider's, so
        G' = G - G[:, k] C[k, :] / C[k, k] and C' = C - C[:, k] C[k, :] / C[k, k] hold exactly."""
        while True:
            floating = [position for position, node in enumerate(self.nodes)
                        if node not in keep and not np.any(self.conductance[position])]
            if not floating:
                return
            k = floating[0]
            if self.capacitance[k, k] > 0:
                row = self.capacitance[k] / self.capacitance[k, k]
                self.conductance -= np.outer(self.conductance[:, k], row)
                self.capacitance -= np.outer(self.capacitance[:, k], row)
            kept = [position for position in range(len(self.nodes)) if position != k]
            self.conductance = self.conductance[np.ix_(kept, kept)]
            self.capacitance = self.capacitance[np.ix_(kept, kept)]
            self.nodes = [self.nodes[position] for position in kept]
            self.index = {node: position for position, node in enumerate(self.nodes)}

    def add_device(self, terminals, values):
        """terminals maps d, g, s, b to nodes in the device's forward orientation."""
        gm, gmb, gds = values["gm"], values["gmb"], values["gds"]
        drain, gate, source, bulk = (terminals[name] for name in TERMINALS)
        # drain current gm vgs + gds vds + gmb vbs, leaving the drain and entering the source
        for column, value in ((drain, gds), (gate, gm), (bulk, gmb), (source, -(gm + gds + gmb))):
            self.stamp(self.conductance, drain, column, value)
            self.stamp(self.conductance, source, column, -value)
        # the model prints cxx and, for x unlike y, cxy = -dQx/dVy
        for row in TERMINALS:
            for column in TERMINALS:
                value = values[f"c{row}{column}"]
                self.stamp(self.capacitance, terminals[row], terminals[column], value if row == column else -value)
        # overlap and junction capacitances are printed apart from the intrinsic ones
        self.branch(self.capacitance, gate, source, values["cgsol"])
        self.branch(self.capacitance, gate, drain, values["cgdol"])
        self.branch(self.capacitance, drain, bulk, values["cjd"])
        self.branch(self.capacitance, source, bulk, values["cjs"])


def forward(device, voltages):
    oriented = smallsignal.forward(device, voltages)
    return {name: oriented[name] for name in TERMINALS}


def build(port, values, voltages, rsil):
    nodes = set(port.nodes) | {port.capacitor["plus"], port.capacitor["minus"]}
    for device in port.devices:
        nodes.update(device[name] for name in TERMINALS)
    for first, second, _ in port.wires:
        nodes.update({first, second})
    for first, second, _ in port.loads:
        nodes.update({first, second})
    nodes -= set(GROUNDED) | {INPUT, OUTPUT, PAD, "0"}
    network = Network([INPUT, OUTPUT] + sorted(nodes) + [PAD])

    for device in port.devices:
        path = device_path(device)
        try:
            device_values = {name: values[f"@{path}[{name}]"] for name in DEVICE_VALUES}
        except KeyError as missing:
            raise MeasureError(f"the operating point printed no {missing}") from None
        network.add_device(forward(device, voltages), device_values)
    try:
        cc = values[f"@c.xdut.xopen.xcore.{port.capacitor['name']}.c1[capacitance]"]
    except KeyError as missing:
        raise MeasureError(f"the operating point printed no {missing}") from None
    network.branch(network.capacitance, port.capacitor["plus"], port.capacitor["minus"], cc)
    for first, second, value in port.wires:
        network.branch(network.capacitance, first, second, value)
    for first, second, value in port.loads:
        if INPUT not in (first, second):                    # the cut side of inn is driven
            network.branch(network.capacitance, first, second, value)
    for source in SOURCES:
        network.stamp(network.conductance, source, source, 1 / SOURCE_RESISTANCE)
    network.branch(network.conductance, OUTPUT, PAD, 1 / rsil)
    network.stamp(network.conductance, PAD, PAD, 1 / smallsignal.TESTER_RESISTANCE)
    network.stamp(network.capacitance, PAD, PAD, smallsignal.TESTER_CAPACITANCE)
    network.reduce_floating(keep=(INPUT, OUTPUT, PAD))
    return network


class Loop:
    """Loop gain from inn, driven, back to out, with every other node free."""

    def __init__(self, network):
        self.network = network
        inner = slice(1, None)
        self.g = network.conductance[inner, inner]
        self.c = network.capacitance[inner, inner]
        self.g_in = network.conductance[inner, 0]
        self.c_in = network.capacitance[inner, 0]
        self.out = network.index[OUTPUT] - 1

    def gain(self, frequency):
        """-v(out) / v(inn), so positive at DC for a loop that closes negatively."""
        s = 2j * math.pi * frequency
        response = np.linalg.solve(self.g + s * self.c, -(self.g_in + s * self.c_in))
        return -response[self.out]

    def poles(self):
        return pencil_roots(self.g, self.c)

    def zeros(self):
        size = len(self.g)
        first = np.zeros((size + 1, size + 1))
        second = np.zeros((size + 1, size + 1))
        first[:size, :size], second[:size, :size] = self.g, self.c
        first[:size, size], second[:size, size] = self.g_in, self.c_in
        first[size, self.out] = 1.0
        return pencil_roots(first, second)


def pencil_roots(constant, slope):
    """Finite s with det(constant + s slope) = 0, in rad/s."""
    try:
        mu = np.linalg.eigvals(np.linalg.solve(constant, slope))
    except np.linalg.LinAlgError:
        raise MeasureError("the network is singular at DC") from None
    roots = [-1 / value for value in mu if abs(value) > INFINITE_ROOT]
    return sorted(roots, key=abs)


def describe(roots):
    """Real roots and complex pairs as (frequency Hz, Q or None, left half-plane)."""
    result = []
    for root in roots:
        if abs(root.imag) <= REAL_ROOT * abs(root):
            result.append((abs(root.real) / (2 * math.pi), None, root.real < 0))
        elif root.imag > 0:
            result.append((abs(root) / (2 * math.pi), abs(root) / (2 * abs(root.real)), root.real < 0))
    return result


def margins(loop, low=1e2, high=1e10, points=4000):
    frequencies = np.logspace(math.log10(low), math.log10(high), points)
    gains = np.array([loop.gain(frequency) for frequency in frequencies])
    magnitude = 20 * np.log10(np.abs(gains))
    if magnitude[0] <= 0:
        raise MeasureError("the loop gain is below 0 dB at the lowest frequency")
    below = np.nonzero(magnitude <= 0)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below 0 dB")
    index = below[0]
    fraction = magnitude[index - 1] / (magnitude[index - 1] - magnitude[index])
    unity = 10 ** (math.log10(frequencies[index - 1])
                   + fraction * (math.log10(frequencies[index]) - math.log10(frequencies[index - 1])))
    phase = math.degrees(cmath.phase(loop.gain(unity)))
    return {"dc_gain_db": magnitude[0], "ugf_hz": unity, "pm_deg": 180 + phase}


def rsil_from(voltages):
    """rsil from its DC drop, with the tester's 100 kohm taking every microampere of the pad."""
    out, pad = voltages["xdut.fb"], voltages["pad"]
    if pad <= 0 or out <= pad:
        raise MeasureError(f"no current through rsil: out {out} V, pad {pad} V")
    return (out - pad) * smallsignal.TESTER_RESISTANCE / pad


def analyse(port, log):
    values, printed = smallsignal.read_values(log), dict(smallsignal.printed_voltages(log), **{"0": 0.0})
    voltages = {}
    for node in port.nodes:
        name = vector(node).lower()
        if name not in printed:
            raise MeasureError(f"the operating point printed no v({name})")
        voltages[node] = printed[name]
    rsil = rsil_from(printed)
    network = build(port, values, voltages, rsil)
    loop = Loop(network)
    result = margins(loop)
    result["rsil_ohm"] = rsil
    result["poles"] = describe(loop.poles())
    result["zeros"] = describe(loop.zeros())
    result["node_capacitance"] = {node: network.capacitance[position, position]
                                  for node, position in network.index.items()}
    result["network"] = network
    gate = network.index["g"]
    result["g_pole_hz"] = network.conductance[gate, gate] / (2 * math.pi * network.capacitance[gate, gate])
    return result


def run(header, netlist, folder, mode):
    """Operating point of the port at 1.0 V in one mode, and the nodal loop from it."""
    port = Port(Path(netlist).read_text(), TOP.read_text())
    name = f"nodal_{'fast' if mode else 'slow'}"
    log = smallsignal.operating_point(header, netlist, folder, mode, port.control(), name)
    analysis = analyse(port, log)
    write_roots(Path(folder) / f"{name}.csv", analysis)
    return analysis


def write_roots(path, analysis):
    rows = ["kind,frequency_hz,q,half_plane"]
    for kind in ("poles", "zeros"):
        for frequency, q, left in analysis[kind]:
            rows.append(f"{kind[:-1]},{frequency:.6g},{'' if q is None else f'{q:.4g}'},{'left' if left else 'right'}")
    Path(path).write_text("\n".join(rows) + "\n")


def figures(analysis, mode):
    lines = [format_figure(f"nodal_{mode}_dc_gain_db", analysis["dc_gain_db"]),
             format_figure(f"nodal_{mode}_ugf_mhz", analysis["ugf_hz"] * 1e-6),
             format_figure(f"nodal_{mode}_pm_deg", analysis["pm_deg"]),
             format_figure(f"nodal_{mode}_cg_ff", analysis["node_capacitance"]["g"] * 1e15),
             format_figure(f"nodal_{mode}_g_pole_mhz", analysis["g_pole_hz"] * 1e-6),
             format_figure(f"nodal_{mode}_rsil_ohm", analysis["rsil_ohm"])]
    return lines
