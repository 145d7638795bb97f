import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import smallsignal  # noqa: E402
from wrdata import MeasureError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "core_operating_point.spice"


def operating_point(devices, capacitor, changes=None):
    """Every printed value 1e-15 (capacitances) or 1e-6 (conductances), with some set apart."""
    values = {}
    for device in devices:
        path = smallsignal.device_path(device)
        for name in smallsignal.MOS_VALUES:
            values[f"@{path}[{name}]"] = 1e-6 if name.startswith("g") else 1e-15
    values[f"@{smallsignal.capacitor_path(capacitor)}[capacitance]"] = 1.7e-12
    values.update(changes or {})
    return values


def parsed():
    devices, capacitors, wires = smallsignal.parse_core(CASE.read_text())
    _, capacitor = smallsignal.groups(devices, capacitors)
    return devices, capacitor, wires


def test_parse_skips_dummies_and_joins_continuations():
    devices, capacitor, wires = parsed()
    names = [device["name"] for device in devices]
    assert "x9" not in names
    assert "x8" in names
    assert capacitor["name"] == "x10"
    assert sorted(value for _, _, value in wires) == pytest.approx([2.5e-15, 3e-15], rel=1e-9, abs=0)


def test_groups_sum_the_fingers_of_each_side():
    devices, capacitor, wires = parsed()
    values = operating_point(devices, capacitor, {
        "@n.xdut.xopen.xcore.x0.nsg13_hv_pmos[gm]": 50e-6,
        "@n.xdut.xopen.xcore.x1.nsg13_hv_pmos[gm]": 70e-6,
        "@n.xdut.xopen.xcore.x2.nsg13_hv_pmos[gm]": 900e-6,      # inn side, not gm1
        "@n.xdut.xopen.xcore.x6.nsg13_hv_nmos[gm]": 2.5e-3,
        "@n.xdut.xopen.xcore.x3.nsg13_hv_nmos[gm]": 300e-6,
        "@n.xdut.xopen.xcore.x4.nsg13_hv_nmos[gm]": 7e-3,        # triode device, not gmp
    })
    values_out = smallsignal.small_signal(devices, capacitor, wires, values)
    assert values_out["gm1"] == pytest.approx(120e-6)
    assert values_out["gm2"] == pytest.approx(2.5e-3)
    assert values_out["gmp"] == pytest.approx(300e-6)
    assert values_out["cc"] == pytest.approx(1.7e-12, rel=1e-9, abs=0)


def test_output_resistance_of_both_stages():
    devices, capacitor, wires = parsed()
    values = operating_point(devices, capacitor, {
        "@n.xdut.xopen.xcore.x6.nsg13_hv_nmos[gds]": 20e-6,
        "@n.xdut.xopen.xcore.x7.nsg13_hv_pmos[gds]": 10e-6,
    })
    values_out = smallsignal.small_signal(devices, capacitor, wires, values)
    assert values_out["r2"] == pytest.approx(1 / (30e-6 + 1e-5))
    # pair 2 uS; split device 1 uS upper (gm 1 uS, gmb 1 uS) over 1 uS lower: 1 Mohm (1 + 2) + 1 Mohm
    assert values_out["r1"] == pytest.approx(1 / (2e-6 + 1 / 4e6))


def test_node_capacitance_counts_gates_drains_sources_and_wires():
    devices, capacitor, wires = parsed()
    values = operating_point(devices, capacitor)
    values_out = smallsignal.small_signal(devices, capacitor, wires, values)
    # x: gate of X6 with both overlaps, drain or source of X0, X1 and X3 with one overlap and the
    # junction (each 3 fF), 2.5 fF of wire
    assert values_out["c1"] == pytest.approx(3e-15 + 3 * 3e-15 + 2.5e-15, rel=1e-9, abs=0)
    # out: drains of X6 and X7, 3 fF of wire to a, the tester
    assert values_out["cl"] == pytest.approx(6e-15 + 3e-15 + 20.5e-12, rel=1e-9, abs=0)


VOLTAGES = {"vss": 0.0, "x": 0.85, "cs": 2.0, "g": 0.7, "a": 0.04, "d3": 0.04, "out": 1.0, "vdd": 3.3,
            "inp": 1.0, "inn": 1.0, "vbp": 2.3}


def test_node_capacitance_turns_a_reversed_device_round():
    devices, capacitor, wires = parsed()
    # X0 is listed from cs to x; the model prints it with its drain on x, the lower end of a PMOS
    x0 = "@n.xdut.xopen.xcore.x0.nsg13_hv_pmos"
    values = operating_point(devices, capacitor, {f"{x0}[cdd]": 5e-15, f"{x0}[css]": 40e-15})
    as_listed = smallsignal.small_signal(devices, capacitor, wires, values)["c1"]
    turned = smallsignal.small_signal(devices, capacitor, wires, values, VOLTAGES)["c1"]
    assert as_listed == pytest.approx(3e-15 + 42e-15 + 2 * 3e-15 + 2.5e-15, rel=1e-9, abs=0)
    assert turned == pytest.approx(3e-15 + 7e-15 + 2 * 3e-15 + 2.5e-15, rel=1e-9, abs=0)


def test_voltages_are_read_by_node():
    log = "v(xdut.xopen.x) = 8.5e-01\nv(xdut.xopen.xcore.cs) = 2.0\nv(xdut.fb) = 1.0\n"
    voltages = smallsignal.read_voltages(log)
    assert voltages["x"] == pytest.approx(0.85) and voltages["cs"] == pytest.approx(2.0)
    assert voltages["out"] == voltages["inn"] == pytest.approx(1.0) and voltages["vss"] == 0.0
    devices, _, _ = parsed()
    with pytest.raises(MeasureError, match="no voltage"):
        smallsignal.forward(devices[0], {"x": 0.85})


def test_a_missing_value_fails():
    devices, capacitor, wires = parsed()
    values = operating_point(devices, capacitor)
    del values["@n.xdut.xopen.xcore.x6.nsg13_hv_nmos[gm]"]
    with pytest.raises(MeasureError):
        smallsignal.small_signal(devices, capacitor, wires, values)


def test_a_core_without_its_output_device_fails():
    text = "\n".join(line for line in CASE.read_text().splitlines() if not line.startswith("X6 "))
    devices, capacitors, _ = smallsignal.parse_core(text)
    with pytest.raises(MeasureError, match="gate x"):
        smallsignal.groups(devices, capacitors)


def test_a_garbled_or_missing_netlist_fails():
    with pytest.raises(MeasureError):
        smallsignal.parse_core(".subckt core a b\nX0 a b\n")
    with pytest.raises(MeasureError):
        smallsignal.parse_core(CASE.read_text().replace("Cw0 x vss 2.5e-15", "Cw0 x vss 2.5q"))
    with pytest.raises(MeasureError):
        smallsignal.parse_core("* no core here\n")


def test_printed_values_are_read():
    log = "Doing analysis\n@n.xdut.xopen.xcore.x0.nsg13_hv_pmos[gm] = 2.8805523461e-05\nnoise\n"
    assert smallsignal.read_values(log) == {"@n.xdut.xopen.xcore.x0.nsg13_hv_pmos[gm]": pytest.approx(2.8805523461e-05)}
