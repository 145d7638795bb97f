import numpy as np
import pytest

import settling
import wrdata
from conftest import assert_fails, copy_case, run_script, write_wrdata
from wrdata import MeasureError

LN_1000 = np.log(1000.0)
EDGE = 1e-9


def step_record(path, edges, length=300e-9, start=0.6, step=1e-10, names=("src", "pad"), edge=EDGE):
    """Source with linear edges between segments of the given length and a pad
    that moves from the input's mid-crossing.

    edges holds (level, tau) per segment after the first, which starts at start,
    for an exponential move, or (level, tau, damping) for a second-order one whose
    envelope decays with tau.
    """
    count = len(edges) + 1
    time = np.arange(0.0, count * length + step / 2, step)
    source = np.full_like(time, start)
    pad = np.full_like(time, start)
    level = start
    for index, (after, tau, *damping) in enumerate(edges):
        begin = (index + 1) * length
        ramp = np.clip((time - begin) / edge, 0.0, 1.0)
        source = np.where(time >= begin, level + (after - level) * ramp, source)
        reference = begin + edge / 2
        value_at_reference = np.interp(reference, time, pad)
        elapsed = np.maximum(time - reference, 0.0)
        if damping:
            ratio = np.sqrt(1 - damping[0] ** 2) / damping[0]
            angle = ratio * elapsed / tau
            remaining = np.exp(-elapsed / tau) * (np.cos(angle) + np.sin(angle) / ratio)
        else:
            remaining = np.exp(-elapsed / tau)
        pad = np.where(time >= reference, after + (value_at_reference - after) * remaining, pad)
        level = after
    write_wrdata(path, "time", time, dict(zip(names, (source, pad))))


def peak_overshoot(damping):
    """Overshoot of a second-order step in percent."""
    return 100 * np.exp(-np.pi * damping / np.sqrt(1 - damping**2))


def wake_record(path, wakes, length=5e-6, step=2e-9, final=1.0):
    """EN rising with 5 ns edges at the start of every other segment and the pad
    settling exponentially to final from its mid-crossing; EN falls and the pad
    returns to zero in between."""
    time = np.arange(0.0, 2 * len(wakes) * length + length, step)
    enable = np.zeros_like(time)
    pad = np.zeros_like(time)
    for index, tau in enumerate(wakes):
        rise = (2 * index + 1) * length
        fall = rise + length
        enable = np.where(time >= rise, 3.3 * np.clip((time - rise) / 5e-9, 0.0, 1.0), enable)
        enable = np.where(time >= fall, 3.3 * (1 - np.clip((time - fall) / 5e-9, 0.0, 1.0)), enable)
        reference = rise + 2.5e-9
        awake = (time >= reference) & (time < fall + 5e-9)
        pad = np.where(awake, final * (1 - np.exp(-(time - reference) / tau)), pad)
        pad = np.where(time >= fall + 5e-9, 0.0, pad)
    write_wrdata(path, "time", time, {"en": enable, "pad": pad})


# KNOWN ANSWERS

def test_unequal_rise_and_fall(folder):
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 12e-9)])
    result = run_script("settling.py", "step", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["rise_ns"] == pytest.approx(5 * LN_1000, rel=0.005)
    assert result.figures["fall_ns"] == pytest.approx(12 * LN_1000, rel=0.005)
    assert result.figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_worst_edge_in_either_order(folder):
    step_record(folder / "step.dat", [(1.1, 4e-9), (0.6, 9e-9), (1.1, 15e-9), (0.6, 6e-9)])
    figures, details = settling.step_figures(wrdata.read(folder / "step.dat"))
    assert figures["rise_ns"] == pytest.approx(15 * LN_1000, rel=0.005)
    assert figures["fall_ns"] == pytest.approx(9 * LN_1000, rel=0.005)
    assert len(details) == 4

    step_record(folder / "step.dat", [(1.1, 15e-9), (0.6, 6e-9), (1.1, 4e-9), (0.6, 9e-9)])
    figures, _ = settling.step_figures(wrdata.read(folder / "step.dat"))
    assert figures["rise_ns"] == pytest.approx(15 * LN_1000, rel=0.005)
    assert figures["fall_ns"] == pytest.approx(9 * LN_1000, rel=0.005)


def test_overshoot_each_direction(folder):
    step_record(folder / "step.dat", [(1.1, 10e-9, 0.5), (0.6, 10e-9, 0.7)])
    table = wrdata.read(folder / "step.dat")
    time, source, pad = table.require("time", "src", "pad")
    rise, fall = settling.edges(time, source)
    assert settling.overshoot(time, pad, rise) == pytest.approx(peak_overshoot(0.5), rel=0.005)
    assert settling.overshoot(time, pad, fall) == pytest.approx(peak_overshoot(0.7), rel=0.005)


@pytest.mark.parametrize("dampings", [(0.5, 0.7), (0.7, 0.5)], ids=["rise_worse", "fall_worse"])
def test_overshoot_worst_direction(folder, dampings):
    step_record(folder / "step.dat", [(1.1, 10e-9, dampings[0]), (0.6, 10e-9, dampings[1])])
    result = run_script("settling.py", "step", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.5), rel=0.005)
    assert peak_overshoot(0.5) == pytest.approx(16.3, abs=0.01)
    assert "overshoot 16.3%" in result.details[dampings.index(0.5)]


def test_overshoot_worst_edge_in_either_order(folder):
    segments = [(1.1, 10e-9, 0.5), (0.6, 10e-9, 0.3), (1.1, 10e-9, 0.7), (0.6, 10e-9)]
    step_record(folder / "step.dat", segments)
    figures, _ = settling.step_figures(wrdata.read(folder / "step.dat"))
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.3), rel=0.005)

    step_record(folder / "step.dat", segments[::-1])
    figures, _ = settling.step_figures(wrdata.read(folder / "step.dat"))
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.3), rel=0.005)


def test_overshoot_of_a_short_step(folder):
    # the share is of the edge's own height, here 0.25 V
    step_record(folder / "step.dat", [(0.85, 10e-9, 0.5), (0.6, 10e-9)])
    figures, _ = settling.step_figures(wrdata.read(folder / "step.dat"))
    assert figures["overshoot_pct"] == pytest.approx(peak_overshoot(0.5), rel=0.005)


def test_reference_is_the_mid_crossing(folder):
    # a 10 ns input edge moves the mid-crossing 5 ns past the edge's start
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 5e-9)], edge=10e-9)
    table = wrdata.read(folder / "step.dat")
    found = settling.edges(table["time"], table["src"])
    assert [edge.reference for edge in found] == pytest.approx([305e-9, 605e-9], abs=1e-11)
    assert [edge.rising for edge in found] == [True, False]
    assert found[0].end == pytest.approx(600e-9, abs=2e-10)


def test_ngspice_rc_step(folder):
    copy_case("rc_step.dat", folder, "step.dat")
    result = run_script("settling.py", "step", folder=folder)
    assert result.returncode == 0, result.stderr

    # RC of 10 ns after a 1 ns ramp, timed from the ramp's middle
    tau, ramp = 10e-9, 1e-9
    expected = (tau * np.log(1000 * tau / ramp * (np.exp(ramp / tau) - 1)) - ramp / 2) * 1e9
    assert result.figures["rise_ns"] == pytest.approx(expected, rel=0.005)
    assert result.figures["fall_ns"] == pytest.approx(expected, rel=0.005)
    assert result.figures["overshoot_pct"] == pytest.approx(0, abs=1e-3)


def test_wake(folder):
    wake_record(folder / "wake.dat", [200e-9])
    result = run_script("settling.py", "wake", environment={"SIGNOFF_DIR": str(folder)})
    assert result.returncode == 0, result.stderr
    assert set(result.figures) == {"wake_us"}
    assert result.figures["wake_us"] == pytest.approx(0.2 * LN_1000, rel=0.01)


def test_wake_worst_in_either_order(folder):
    wake_record(folder / "wake.dat", [150e-9, 400e-9])
    figures, _ = settling.wake_figures(wrdata.read(folder / "wake.dat"))
    assert figures["wake_us"] == pytest.approx(0.4 * LN_1000, rel=0.01)

    wake_record(folder / "wake.dat", [400e-9, 150e-9])
    figures, _ = settling.wake_figures(wrdata.read(folder / "wake.dat"))
    assert figures["wake_us"] == pytest.approx(0.4 * LN_1000, rel=0.01)


def test_dir_overrides_environment(folder, tmp_path_factory):
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 5e-9)])
    other = tmp_path_factory.mktemp("other")
    result = run_script("settling.py", "step", folder=folder, environment={"SIGNOFF_DIR": str(other)})
    assert result.returncode == 0, result.stderr


# UNDECIDED FIGURES

def test_no_edge(folder):
    time = np.linspace(0, 1e-6, 101)
    write_wrdata(folder / "step.dat", "time", time, {"src": np.full_like(time, 0.6), "pad": np.full_like(time, 0.6)})
    assert_fails(run_script("settling.py", "step", folder=folder), "no edge")


def test_rise_only(folder):
    step_record(folder / "step.dat", [(1.1, 5e-9)])
    assert_fails(run_script("settling.py", "step", folder=folder), "no falling edge")


def test_not_settled_by_segment_end(folder):
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 60e-9)])
    assert_fails(run_script("settling.py", "step", folder=folder), "settled")


def test_wake_without_enable(folder):
    time = np.linspace(0, 1e-6, 101)
    write_wrdata(folder / "wake.dat", "time", time, {"en": np.zeros_like(time), "pad": np.zeros_like(time)})
    assert_fails(run_script("settling.py", "wake", folder=folder), "no edge")


# REFUSED INPUT

def test_missing_file(folder):
    assert_fails(run_script("settling.py", "step", folder=folder), "not found")
    assert_fails(run_script("settling.py", "wake", folder=folder), "not found")


def test_no_run_folder():
    assert_fails(run_script("settling.py", "step"), "SIGNOFF_DIR")


def test_garbled_line(folder):
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 5e-9)])
    lines = (folder / "step.dat").read_text().splitlines()
    lines[1000] = lines[1000][:20] + "#" + lines[1000][21:]
    (folder / "step.dat").write_text("\n".join(lines) + "\n")
    assert_fails(run_script("settling.py", "step", folder=folder), "line 1001")


def test_missing_column(folder):
    step_record(folder / "step.dat", [(1.1, 5e-9), (0.6, 5e-9)], names=("src", "out"))
    assert_fails(run_script("settling.py", "step", folder=folder), "pad")
    with pytest.raises(MeasureError, match="pad"):
        settling.step_figures(wrdata.read(folder / "step.dat"))
