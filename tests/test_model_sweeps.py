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
