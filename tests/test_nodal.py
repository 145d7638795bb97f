import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import nodal  # noqa: E402
import smallsignal  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "nodal_device_op.txt"
DEVICE = "@n.x1.nsg13_hv_nmos"

# ngspice's own AC of the same stage, 1 V into the 5 kohm at the gate
NGSPICE = {1e8: {"gate": 0.9838271 - 0.0879334j, "drain": -2.50293 + 1.139984j, "source": 0.2880993 - 0.0174054j},
           1e9: {"gate": 0.658089 - 0.384086j, "drain": 0.4390717 + 0.5852717j, "source": 0.2274954 - 0.0749554j}}


def device_values():
    printed = smallsignal.read_values(CASE.read_text())
    return {name: printed[f"{DEVICE}[{name}]"] for name in nodal.DEVICE_VALUES}


def stage(terminals):
    network = nodal.Network(["gate", "drain", "source"])
    network.add_device(terminals, device_values())
    network.stamp(network.conductance, "gate", "gate", 1 / 5e3)
    network.stamp(network.conductance, "drain", "drain", 1 / 20e3)
    network.stamp(network.capacitance, "drain", "drain", 20e-15)
    network.stamp(network.conductance, "source", "source", 1 / 2e3)
    return network


def response(network, frequency):
    matrix = network.conductance + 2j * math.pi * frequency * network.capacitance
    solved = np.linalg.solve(matrix, np.array([1 / 5e3, 0, 0]))
    return dict(zip(network.nodes, solved))


@pytest.mark.parametrize("frequency", sorted(NGSPICE))
def test_device_stamp_matches_ngspice_ac(frequency):
    found = response(stage({"d": "drain", "g": "gate", "s": "source", "b": "ground"}), frequency)
    for node, expected in NGSPICE[frequency].items():
        assert abs(found[node] - expected) < 0.01 * abs(expected) + 2e-3, node


def test_transposed_capacitances_are_caught():
    values = device_values()
    network = nodal.Network(["gate", "drain", "source"])
    for first, row in enumerate(nodal.TERMINALS):
        for column in nodal.TERMINALS[first + 1:]:
            values[f"c{row}{column}"], values[f"c{column}{row}"] = values[f"c{column}{row}"], values[f"c{row}{column}"]
    network.add_device({"d": "drain", "g": "gate", "s": "source", "b": "ground"}, values)
    for name, value in (("gate", 5e3), ("drain", 20e3), ("source", 2e3)):
        network.stamp(network.conductance, name, name, 1 / value)
    network.stamp(network.capacitance, "drain", "drain", 20e-15)
    found = response(network, 1e9)
    assert abs(found["drain"] - NGSPICE[1e9]["drain"]) > 0.1 * abs(NGSPICE[1e9]["drain"])


def test_forward_swaps_a_reversed_device():
    voltages = {"a": 0.04, "vss": 0.0, "out": 1.0, "vdd": 3.3}
    nmos = {"type": "nmos", "d": "vss", "g": "g", "s": "a", "b": "vss"}
    assert nodal.forward(nmos, voltages) == {"d": "a", "g": "g", "s": "vss", "b": "vss"}
    pmos = {"type": "pmos", "d": "vdd", "g": "vbp", "s": "out", "b": "vdd"}
    assert nodal.forward(pmos, voltages) == {"d": "out", "g": "vbp", "s": "vdd", "b": "vdd"}
    kept = {"type": "nmos", "d": "out", "g": "x", "s": "vss", "b": "vss"}
    assert nodal.forward(kept, voltages) == {"d": "out", "g": "x", "s": "vss", "b": "vss"}


def test_pencil_roots_of_an_rc_ladder():
    # 1 kohm into 1 pF, then 10 kohm into 0.1 pF: poles from the characteristic equation
    r1, c1, r2, c2 = 1e3, 1e-12, 1e4, 1e-13
    conductance = np.array([[1 / r1 + 1 / r2, -1 / r2], [-1 / r2, 1 / r2]])
    capacitance = np.diag([c1, c2])
    a, b, c = r1 * c1 * r2 * c2, r1 * c1 + r2 * c2 + r1 * c2, 1.0
    expected = sorted(np.roots([a, b, c]), key=abs)
    found = nodal.pencil_roots(conductance, capacitance)
    assert len(found) == 2
    for root, value in zip(found, expected):
        assert root == pytest.approx(value, rel=1e-9)


def test_describe_gives_q_of_a_pair_and_the_half_plane():
    natural, q = 2 * math.pi * 30e6, 0.9
    real = -natural / (2 * q)
    pair = [complex(real, natural * math.sqrt(1 - 1 / (4 * q * q))), complex(real, -natural * math.sqrt(1 - 1 / (4 * q * q)))]
    rows = nodal.describe(pair + [complex(2 * math.pi * 5e8, 0), complex(-2 * math.pi * 1e6, 0)])
    assert len(rows) == 3
    frequency, found_q, left = rows[0]
    assert frequency == pytest.approx(30e6, rel=1e-9) and found_q == pytest.approx(0.9, rel=1e-9) and left
    assert rows[1] == (pytest.approx(5e8), None, False)
    assert rows[2] == (pytest.approx(1e6), None, True)


class SinglePole:
    """A loop gain of 1000 with poles at 10 kHz and at 100 MHz."""

    def gain(self, frequency):
        s = 2j * math.pi * frequency
        return 1000 / ((1 + s / (2 * math.pi * 1e4)) * (1 + s / (2 * math.pi * 1e8)))


def test_margins_of_a_two_pole_loop():
    found = nodal.margins(SinglePole())
    low, high = 1e6, 1e8                                    # |T| = 1 lies between, by bisection
    for _ in range(100):
        middle = math.sqrt(low * high)
        low, high = (middle, high) if abs(SinglePole().gain(middle)) > 1 else (low, middle)
    unity = low
    assert found["dc_gain_db"] == pytest.approx(60, abs=0.01)
    assert found["ugf_hz"] == pytest.approx(unity, rel=2e-3)
    expected = 180 - math.degrees(math.atan(unity / 1e4) + math.atan(unity / 1e8))
    assert found["pm_deg"] == pytest.approx(expected, abs=0.2)


def test_margins_refuse_a_loop_below_unity():
    class Small:
        def gain(self, frequency):
            return 0.5 / (1 + 1j * frequency / 1e6)
    with pytest.raises(MeasureError):
        nodal.margins(Small())


def test_rsil_from_its_drop():
    # 1.350 mV across rsil with 1.0 V on the pad's 100 kohm is 135 ohm
    assert nodal.rsil_from({"xdut.fb": 1.00135, "pad": 1.0}) == pytest.approx(135.0, rel=1e-6)
    with pytest.raises(MeasureError):
        nodal.rsil_from({"xdut.fb": 0.999, "pad": 1.0})


def test_missing_value_fails():
    values = smallsignal.read_values(CASE.read_text())
    assert f"{DEVICE}[gm]" in values
    garbled = CASE.read_text().replace("[cgdol] =", "[cgdol] :")
    assert f"{DEVICE}[cgdol]" not in smallsignal.read_values(garbled)


def test_floating_node_is_its_capacitive_divider():
    # a node between two capacitors, conducting to nothing, leaves their series value
    network = nodal.Network(["a", "body", "b"])
    network.branch(network.conductance, "a", "b", 1e-3)
    network.stamp(network.conductance, "b", "b", 1e-3)
    network.branch(network.capacitance, "a", "body", 2e-15)
    network.branch(network.capacitance, "body", "b", 2e-15)
    network.stamp(network.capacitance, "body", "body", 1e-15)
    network.reduce_floating(keep=("a",))
    assert network.nodes == ["a", "b"]
    # 2 fF in series with the 3 fF that body sees in all, and the share of b through it
    assert network.capacitance[0, 0] == pytest.approx(2e-15 - 4e-30 / 5e-15)
    assert network.capacitance[0, 1] == pytest.approx(-4e-30 / 5e-15)
    assert network.conductance[0, 0] == pytest.approx(1e-3)


def test_floating_gate_keeps_its_transconductance():
    # a gate held only by capacitors: gm acts through the divider that sets its voltage
    network = nodal.Network(["in", "gate", "drain"])
    network.branch(network.capacitance, "in", "gate", 1e-15)
    network.stamp(network.capacitance, "gate", "gate", 1e-15)
    network.stamp(network.conductance, "drain", "gate", 1e-3)
    network.stamp(network.conductance, "drain", "drain", 1e-4)
    network.reduce_floating(keep=("in",))
    assert network.nodes == ["in", "drain"]
    assert network.conductance[1, 0] == pytest.approx(0.5e-3)
