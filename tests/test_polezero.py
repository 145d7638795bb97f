import numpy as np
import pytest

import polezero
from wrdata import MeasureError

FREQUENCY = np.logspace(4, 9, 201)


def response(gain, zeros, poles, frequency=FREQUENCY):
    """A loop gain from its roots in Hz (s / 2 pi), each factor normalised to one at DC."""
    s = 1j * frequency
    value = np.full(frequency.shape, gain, dtype=complex)
    for zero in zeros:
        value *= 1 - s / zero
    for pole in poles:
        value /= 1 - s / pole
    return value


def test_real_poles_and_a_zero_in_each_half_plane():
    gain = response(2000, [-48e6, 900e6], [-7e3, -56e6, -240e6])
    found = polezero.fit(FREQUENCY, gain).figures()
    assert found["p1_khz"] == pytest.approx(7, rel=1e-3)
    assert found["p2_mhz"] == pytest.approx(56, rel=1e-3)
    assert found["p3_mhz"] == pytest.approx(240, rel=1e-3)
    assert found["z1_mhz"] == pytest.approx(48, rel=1e-3)
    assert found["p23_q"] == pytest.approx(np.sqrt(56 * 240) / (56 + 240), rel=1e-3)


def test_a_complex_pair_gives_its_natural_frequency_and_q():
    natural, q = 20e6, 0.9
    pair = natural * (-1 / (2 * q) + 1j * np.sqrt(1 - 1 / (4 * q * q)))
    gain = response(500, [-17e6, -2e9], [-1.6e3, pair, np.conj(pair)])
    roots = polezero.fit(FREQUENCY, gain, floor_db=-60)
    found = roots.figures()
    assert found["p2_mhz"] == pytest.approx(20, rel=1e-3)
    assert found["p3_mhz"] == pytest.approx(20, rel=1e-3)
    assert found["p23_q"] == pytest.approx(0.9, rel=1e-3)
    assert found["z1_mhz"] == pytest.approx(17, rel=1e-3)
    assert "rhp" not in roots.detail()


def test_the_zero_in_the_left_half_plane_is_z1_in_either_order():
    # the right-half-plane zero is the nearer one here
    gain = response(10000, [300e6, -600e6], [-5e3, -50e6, -200e6])
    found = polezero.fit(FREQUENCY, gain, floor_db=-60).figures()
    assert found["z1_mhz"] == pytest.approx(600, rel=1e-3)
    gain = response(10000, [-80e6, -600e6], [-5e3, -50e6, -200e6])
    found = polezero.fit(FREQUENCY, gain, floor_db=-60).figures()
    assert found["z1_mhz"] == pytest.approx(80, rel=1e-3)


def test_a_zero_beyond_the_fitted_band_is_no_z1():
    gain = response(2000, [-48e6, 900e6], [-7e3, -56e6, -240e6])
    assert "z1_mhz" not in polezero.fit(FREQUENCY, gain, floor_db=-5).figures()


def test_no_zero_in_the_left_half_plane_leaves_no_z1():
    gain = response(1000, [300e6, 700e6], [-5e3, -50e6, -200e6])
    found = polezero.fit(FREQUENCY, gain, floor_db=-40).figures()
    assert "z1_mhz" not in found
    assert found["p2_mhz"] == pytest.approx(50, rel=1e-3)


def test_the_fit_stops_at_the_floor():
    gain = response(2000, [-48e6, 900e6], [-7e3, -56e6, -240e6])
    roots = polezero.fit(FREQUENCY, gain, floor_db=-10)
    assert roots.top < 200e6
    assert polezero.fit(FREQUENCY, gain, floor_db=-30).top > 200e6
    assert roots.error_db < 0.01


def test_too_few_points_or_a_garbled_sweep_fail():
    gain = response(2000, [-48e6, 900e6], [-7e3, -56e6, -240e6])
    with pytest.raises(MeasureError):
        polezero.fit(FREQUENCY[:8], gain[:8])
    with pytest.raises(MeasureError):
        polezero.fit(FREQUENCY[::-1], gain)
    with pytest.raises(MeasureError):
        polezero.fit(FREQUENCY, gain[:-1])


def test_unstable_second_poles_are_refused():
    gain = response(2000, [-48e6, 900e6], [-7e3, 56e6, -240e6])
    with pytest.raises(MeasureError):
        polezero.fit(FREQUENCY, gain).figures()
