import itertools
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT

sys.path.insert(0, str(ROOT / "model"))

import params  # noqa: E402
import sweeps  # noqa: E402
from wrdata import MeasureError  # noqa: E402


def test_step_order_makes_every_step_once():
    levels = [round(0.3 + 0.1 * index, 1) for index in range(13)]
    order = sweeps.step_order(levels)
    steps = list(zip(order[:-1], order[1:]))
    assert len(steps) == 13 * 12
    assert set(steps) == set(itertools.permutations(levels, 2))
    assert order[0] == order[-1] == 0.3


def test_step_order_is_fixed_by_the_seed():
    levels = [0.3, 0.7, 1.1, 1.5]
    assert sweeps.step_order(levels, seed=1) == sweeps.step_order(levels, seed=1)
    assert sweeps.step_order(levels, seed=1) != sweeps.step_order(levels, seed=2)


def test_random_sequence_covers_every_change_and_toggle():
    events, states = sweeps.random_sequence()
    changes, toggles = sweeps.coverage(events, states)
    assert len(changes) == 24
    assert toggles == {("en", 0), ("en", 1), ("mode", 0), ("mode", 1)}
    assert events == sweeps.random_sequence()[0]


def test_coverage_counts_a_change_only_while_enabled():
    events = [("en", 0), ("channel", 2), ("en", 1), ("channel", 3)]
    states = [(0, 0, 1), (2, 0, 1), (2, 1, 1), (3, 1, 1)]
    changes, toggles = sweeps.coverage(events, states)
    assert changes == {(2, 3, 1)}
    assert toggles == {("en", 0), ("en", 1)}


def test_points_ramp_from_the_level_before():
    text = sweeps.points([0.0, 1e-5, 2e-5, 3e-5], [0.0, 3.3, 3.3, 0.0])
    rows = np.array([[float(field) for field in line.split()[1:]] for line in text.splitlines()])
    expected = np.array([[0.0, 0.0], [1e-5, 0.0], [1e-5 + 5e-9, 3.3], [3e-5, 3.3], [3e-5 + 5e-9, 0.0]])
    assert rows.shape == expected.shape
    assert np.allclose(rows, expected, rtol=1e-9, atol=0)


# AGREEMENT

@pytest.mark.parametrize("fast, slow", [(4.2, 1.7), (1.7, 4.2)])
def test_agreement_is_printed_by_mode(fast, slow):
    values = params.read_params(CASES / "model_typical.params")
    values.update(agreement_fast_pct=fast, agreement_slow_pct=slow)
    summary = sweeps.agreement(values, "typical.params")
    assert summary[0].startswith(f"agreement fast: model {fast:.3g}%") and "model_agreement)" in summary[0]
    assert summary[1].startswith(f"agreement slow: model {slow:.3g}%") and "model_agreement_slow)" in summary[1]


def test_agreement_missing_from_the_parameters_fails():
    values = params.read_params(CASES / "model_typical.params")
    del values["agreement_slow_pct"]
    with pytest.raises(MeasureError, match="no agreement_slow_pct"):
        sweeps.agreement(values, "typical.params")


# CHANNEL CHANGES IN THE RANDOM SEQUENCE

EVENTS = [("channel", 1), ("en", 0), ("channel", 2), ("en", 1), ("channel", 3), ("mode", 0), ("channel", 0)]
STATES = [(1, 1, 1), (1, 0, 1), (2, 0, 1), (2, 1, 1), (3, 1, 1), (3, 1, 0), (0, 1, 0)]


def random_record(delay, tau, slow_tau=None):
    """The pad of the events above: each change waits delay after SEL's mid-crossing, then settles with tau."""
    times = [0.0] + [sweeps.SPACING * (index + 1) for index in range(len(EVENTS))]
    time = np.arange(0, times[-1] + sweeps.SPACING, 0.5e-9)
    pad = np.full_like(time, sweeps.LEVELS[0])
    for index, (channel, enable, mode) in enumerate(STATES, start=1):
        start = times[index] + sweeps.CONTROL_EDGE / 2 + delay
        level = sweeps.LEVELS[channel] if enable else 0.0
        moving = time >= start
        before = np.interp(start, time, pad)
        constant = tau if mode or slow_tau is None else slow_tau
        pad[moving] = level + (before - level) * np.exp(-(time[moving] - start) / constant)
    return time, pad, times


@pytest.mark.parametrize("delay, tau", [(30e-9, 10e-9), (20e-9, 5e-9)])
def test_change_checks_of_a_known_record(delay, tau):
    time, pad, times = random_record(delay, tau)
    rows, failed = sweeps.change_checks(time, pad, times, EVENTS, STATES, delay)
    assert failed == 0
    assert [row.split(",")[2:5] for row in rows[1:]] == [["0", "1", "fast"], ["2", "3", "fast"], ["3", "0", "slow"]]
    for row in rows[1:]:
        assert float(row.split(",")[9]) == pytest.approx((delay + tau * np.log(1e3)) * 1e9, rel=0.01)


def test_change_checks_see_a_model_without_the_delay():
    time, pad, times = random_record(1e-9, 5e-9)
    rows, failed = sweeps.change_checks(time, pad, times, EVENTS, STATES, 30e-9)
    assert failed == 3
    assert all(row.endswith("FAIL") for row in rows[1:])


def test_change_checks_see_a_late_arrival():
    time, pad, times = random_record(30e-9, 10e-9, slow_tau=1e-6)
    rows, failed = sweeps.change_checks(time, pad, times, EVENTS, STATES, 30e-9)
    assert failed == 1
    assert rows[-1].endswith("FAIL") and rows[-1].split(",")[4] == "slow"


def test_channel_agreement_is_printed_and_required():
    values = params.read_params(CASES / "model_typical.params")
    summary = sweeps.agreement(values, "typical.params")
    assert summary[2].startswith("agreement channel: model 6.1% ") and "model_channel_change)" in summary[2]
    del values["channel_error_pct"]
    with pytest.raises(MeasureError, match="no channel_error_pct"):
        sweeps.agreement(values, "typical.params")
