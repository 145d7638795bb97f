import math
import os
import subprocess
import sys

import numpy as np
import pytest

from conftest import CASES, ROOT, assert_fails, write_wrdata

sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import params  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

FREQUENCY = np.logspace(4, 9, 201)


def closed(a0, p1, p2, q2, z1):
    return fit.closed_response(FREQUENCY, a0, p1, p2, q2, z1)


# CLOSED-LOOP FIT

@pytest.mark.parametrize("a0, p1, p2, q2, z1", [
    (2000, 10e3, 120e6, 0.63, 98e6),
    (3000, 1.5e3, 20e6, 0.95, 18e6),
    (800, 20e3, 60e6, 0.3, 200e6),
])
def test_fit_recovers_known_loop(a0, p1, p2, q2, z1):
    result = fit.fit_closed_loop(FREQUENCY, closed(a0, p1, p2, q2, z1))
    assert result["a0"] == pytest.approx(a0, rel=1e-3)
    assert result["a0"] * result["p1"] == pytest.approx(a0 * p1, rel=0.01)
    assert result["p2"] == pytest.approx(p2, rel=0.02)
    assert result["q2"] == pytest.approx(q2, rel=0.02)
    assert result["z1"] == pytest.approx(z1, rel=0.02)
    assert result["fit_rms"] < 1e-3


@pytest.mark.parametrize("low, high", [(0.5, 1.0), (1.0, 0.5)])
def test_fit_tells_a_damped_pair_from_a_peaked_one(low, high):
    first = fit.fit_closed_loop(FREQUENCY, closed(3000, 1.5e3, 20e6, low, 18e6))
    second = fit.fit_closed_loop(FREQUENCY, closed(3000, 1.5e3, 20e6, high, 18e6))
    assert first["q2"] == pytest.approx(low, rel=0.02)
    assert second["q2"] == pytest.approx(high, rel=0.02)


def test_fit_tells_a_low_zero_from_a_high_one():
    low = fit.fit_closed_loop(FREQUENCY, closed(2000, 10e3, 120e6, 0.63, 50e6))
    high = fit.fit_closed_loop(FREQUENCY, closed(2000, 10e3, 120e6, 0.63, 100e6))
    assert low["z1"] == pytest.approx(50e6, rel=0.02)
    assert high["z1"] == pytest.approx(100e6, rel=0.02)


def test_fit_refuses_a_zero_at_its_bound():
    with pytest.raises(MeasureError, match="z1 at a bound"):
        fit.fit_closed_loop(FREQUENCY, closed(2000, 10e3, 120e6, 0.63, 1e12))


def test_low_frequency_fit_gives_gain_and_bandwidth():
    gain, bandwidth = fit.low_frequency_fit(FREQUENCY, closed(1500, 12e3, 300e6, 0.5, 1e9))
    assert gain == pytest.approx(1500, rel=1e-3)
    assert bandwidth == pytest.approx(18e6, rel=0.01)


def test_fit_refuses_too_few_points():
    with pytest.raises(MeasureError, match="ten or more"):
        fit.fit_closed_loop(FREQUENCY[:5], closed(2000, 10e3, 120e6, 0.63, 98e6)[:5])


def test_fit_refuses_a_response_without_loop_gain():
    with pytest.raises(MeasureError, match="loop gain above"):
        fit.fit_closed_loop(FREQUENCY, 0.5 / (1 + 1j * FREQUENCY / 1e6))


def test_fit_refuses_an_inverting_response():
    with pytest.raises(MeasureError):
        fit.fit_closed_loop(FREQUENCY, -closed(2000, 10e3, 120e6, 0.63, 98e6))


# SLEW AND SWING

def large_step(up, down, start=0.2e-6, length=2e-6, step=0.1e-9):
    """0.3 to 1.5 V and back with 1 ns edges, the pad ramping at up and down V/s from the mid-crossing."""
    time = np.arange(0, start + 2 * length, step)
    source = np.where((time >= start) & (time < start + length), 1.5, 0.3)
    pad = np.full_like(time, 0.3)
    rising = time >= start
    pad = np.where(rising, np.minimum(1.5, 0.3 + up * (time - start)), pad)
    falling = time >= start + length
    pad = np.where(falling, np.maximum(0.3, 1.5 - down * (time - start - length)), pad)
    return time, source, pad


@pytest.mark.parametrize("up, down", [(15e6, 40e6), (40e6, 15e6)])
def test_slew_rates_unequal_in_both_orders(up, down):
    rising, falling = fit.slew_rates(*large_step(up, down))
    assert rising == pytest.approx(up, rel=1e-3)
    assert falling == pytest.approx(down, rel=1e-3)


def test_slew_rates_need_both_edges():
    time, source, pad = large_step(15e6, 40e6)
    keep = time < 1.5e-6
    with pytest.raises(MeasureError, match="falling"):
        fit.slew_rates(time[keep], source[keep], pad[keep])


def test_slew_rates_fail_when_the_pad_does_not_follow():
    time, source, _ = large_step(15e6, 40e6)
    with pytest.raises(MeasureError, match="never crosses"):
        fit.slew_rates(time, source, np.full_like(time, 0.3))


def test_swing_is_the_lowest_and_highest_pad():
    source = np.linspace(0, 3.3, 331)
    pad = np.clip(source, 0.09, 3.2)
    assert fit.swing(source, pad) == (pytest.approx(0.09), pytest.approx(3.2))
    with pytest.raises(MeasureError, match="fewer than ten"):
        fit.swing(source[:5], pad[:5])


# WAKE AND POWER-DOWN

def wake_table(path, fall=2e-6, tau=10e-9, rsil=100.0, rpd=300.0, vos=2e-3, gain=2000.0, load=100e3):
    """EN high at 0.5 us, low at fall, with the settled levels of a follower and an exponential power-down."""
    time = np.arange(0, fall + 0.3e-6, 0.5e-9)
    enable = 3.3 * np.clip((time - 0.5e-6) / 5e-9, 0, 1) * (1 - np.clip((time - fall) / 5e-9, 0, 1))
    fb_settled = (1.0 + vos) * gain / (1 + gain)
    pad_settled = fb_settled * load / (load + rsil)
    reference = fall + 2.5e-9
    decay = np.exp(-np.maximum(time - reference, 0) / tau)
    pad = np.where(time < 0.6e-6, 0.0, np.where(time < reference, pad_settled, pad_settled * decay))
    fb = np.where(time < reference, fb_settled, pad * rpd / (rpd + rsil))
    fb = np.where(time < 0.6e-6, 0.0, fb)
    write_wrdata(path, "time", time, {"en": enable, "src": np.ones_like(time), "fb": fb, "pad": pad,
                                      "load": pad / load})
    return wrdata.read(path), reference, pad_settled


def test_offset_and_series_resistance(tmp_path):
    table, _, _ = wake_table(tmp_path / "wake.dat", rsil=135.0, vos=-3e-3, gain=1500.0)
    vos, rsil = fit.offset_and_rsil(table, 1500.0)
    assert vos == pytest.approx(-3e-3, abs=1e-6)
    assert rsil == pytest.approx(135.0, rel=1e-4)


def test_pulldown_resistance(tmp_path):
    for rpd in (150.0, 300.0):
        table, _, _ = wake_table(tmp_path / "wake.dat", rpd=rpd)
        assert fit.pulldown_resistance(table, 100.0) == pytest.approx(rpd, rel=1e-3)


def test_powerdown_time_to_20_mv(tmp_path):
    for tau in (8e-9, 16e-9):
        table, reference, start = wake_table(tmp_path / "wake.dat", tau=tau)
        time, enable, pad = table.require("time", "en", "pad")
        expected = tau * math.log(start / 0.02)
        assert fit.powerdown_time(time, enable, pad) == pytest.approx(expected, rel=0.01)


def test_powerdown_time_fails_when_the_pad_stays_up(tmp_path):
    table, _, _ = wake_table(tmp_path / "wake.dat", tau=1e-3)
    with pytest.raises(MeasureError, match="stays above"):
        fit.powerdown_time(*table.require("time", "en", "pad"))


def test_wake_record_needs_a_rise_then_a_fall(tmp_path):
    time = np.arange(0, 2e-6, 1e-9)
    enable = 3.3 * np.clip((time - 0.5e-6) / 5e-9, 0, 1)
    with pytest.raises(MeasureError, match="one EN rise followed by one EN fall"):
        fit.powerdown_time(time, enable, np.zeros_like(time))


# SEARCHES

def test_search_meets_a_rising_time():
    for slope in (2.0, 5.0):
        tau = fit.search(lambda value: slope * value + 20e-9, 60e-9, 1e-9)
        assert slope * tau + 20e-9 == pytest.approx(60e-9, rel=fit.TIME_TOLERANCE)


def test_search_takes_the_nearer_side_of_a_jump():
    # the time jumps from 60 to 78 ns at tau = 3 ns, across a target of 70 ns, and from 60 to 64 ns
    # across a target of 63 ns
    for target, expected in ((70e-9, 78e-9), (63e-9, 64e-9), (61e-9, 60e-9)):
        jump = expected if expected > 60e-9 else 64e-9
        tau = fit.search(lambda value: (jump if value >= 3e-9 else 60e-9), target, 1e-9)
        assert (jump if tau >= 3e-9 else 60e-9) == expected
        if expected > 60e-9:
            assert tau == pytest.approx(3e-9, rel=2 * fit.JUMP)


def test_search_fails_when_out_of_reach():
    with pytest.raises(MeasureError, match="no time constant"):
        fit.search(lambda value: 50e-9 + value, 10e-9, 1e-9)


def rising_step(settle, overshoot, start=0.2e-6, step=0.1e-9):
    """0.3 to 1.5 V with an exponential overshoot that leaves the 0.1% band at settle after the edge."""
    time = np.arange(0, start + 2e-6, step)
    source = np.where(time >= start, 1.5, 0.3)
    after = np.maximum(time - start, 0)
    peak = overshoot / 100 * 1.2
    decay = (settle - 20e-9) / math.log(peak / 1.2e-3)
    pad = np.where(after < 20e-9, 0.3 + (1.2 + peak) * after / 20e-9, 1.5 + peak * np.exp(-(after - 20e-9) / decay))
    return time, source, np.where(time >= start, pad, 0.3)


@pytest.mark.parametrize("settle, overshoot", [(60e-9, 2.0), (90e-9, 1.0)])
def test_rise_figures_of_a_known_edge(tmp_path, settle, overshoot):
    time, source, pad = rising_step(settle, overshoot)
    write_wrdata(tmp_path / "slew.dat", "time", time, {"src": source, "pad": pad})
    found = fit.rise_figures(wrdata.read(tmp_path / "slew.dat"))
    assert found[0] == pytest.approx(settle, rel=0.01)
    assert found[1] == pytest.approx(overshoot, rel=0.01)


def test_rise_figures_of_an_unsettled_edge_are_infinite(tmp_path):
    time, source, pad = rising_step(60e-9, 2.0)
    pad = pad + 2e4 * time                                  # still creeping up at the end
    write_wrdata(tmp_path / "slew.dat", "time", time, {"src": source, "pad": pad})
    assert fit.rise_figures(wrdata.read(tmp_path / "slew.dat"))[0] == math.inf


def trial(bound):
    """Settling time with its least at 65 mV, met on both sides, and overshoot rising with the bound."""
    return 90e-9 + 1e-6 * abs(bound - 0.065), max(0.0, (bound - 0.06) * 100)


@pytest.mark.parametrize("overshoot, expected", [(0.0, 0.055), (1.5, 0.075)])
def test_windup_fit_picks_the_side_by_overshoot(overshoot, expected):
    bound, (settle, found) = fit.windup_fit(trial, (100e-9, overshoot), 0.02)
    assert bound == pytest.approx(expected, rel=0.03)
    assert settle == pytest.approx(100e-9, rel=0.01)


def test_windup_fit_refuses_a_best_at_an_end():
    with pytest.raises(MeasureError, match="end of its search"):
        fit.windup_fit(lambda bound: (50e-9 + bound * 1e-6, 0.0), (50e-9, 0.0), 0.02)


# COMPARISON

@pytest.mark.parametrize("model, expected", [
    ({"rise_ns": 66.0, "fall_ns": 57.0}, 10.0),
    ({"rise_ns": 57.0, "fall_ns": 66.0}, 10.0),
    ({"rise_ns": 61.0, "fall_ns": 54.0}, 10.0),
])
def test_settle_error_is_the_larger_of_rise_and_fall(model, expected):
    transistor = {"rise_ns": 60.0, "fall_ns": 60.0}
    assert fit.settle_error(transistor, model) == pytest.approx(expected)


def test_settle_error_is_relative_to_the_transistors():
    assert fit.settle_error({"rise_ns": 50.0, "fall_ns": 100.0}, {"rise_ns": 55.0, "fall_ns": 100.0}) == pytest.approx(10.0)


# DECKS AND COMMAND LINE

def test_fill_refuses_a_placeholder_left_over():
    with pytest.raises(MeasureError, match="@fall@"):
        fit.fill("wake.sp", includes="", tag="fast", mode=1, fb="xdut.fb", stop="2.3u")


def test_every_deck_fills():
    for template in ("ac.sp", "dc.sp", "slew.sp"):
        text = fit.fill(template, includes="* none", tag="fast", mode=1, fb="xdut.fb", top=3.3)
        assert "@" not in text.replace("@rtester[i]", "")
    for level in (1.0, 1.5):
        text = fit.fill("wake.sp", includes="* none", tag="fast", mode=1, fb="xdut.fb", level=level, fall="2u",
                        stop="2.3u", **fit.TRANSISTOR_STEPS)
        assert f"Vsrc0 src0 0 {level}\n" in text
        assert "@" not in text.replace("@rtester[i]", "")
    for steps in (fit.TRANSISTOR_STEPS, fit.MODEL_STEPS):
        text = fit.fill("wake.sp", includes="* none", tag="fast", mode=1, fb="xdut.fb", level=1.0, fall="2u",
                        stop="2.3u", **steps)
        assert f"tran 2n 2.3u 0 {steps['wake_tmax']}\n" in text
        text = fit.fill("channel.sp", includes="* none", tag="fast", mode=1, sel0_points="+ 0 0", sel1_points="+ 0 0",
                        stop="1u", **steps)
        assert f"tran 0.5n 1u 0 {steps['channel_tmax']}\n" in text and "@" not in text


@pytest.mark.parametrize("mode", [0, 1])
def test_the_compared_step_is_the_step_rows_deck(mode):
    text = fit.step_deck(".include model.spice", "step_model", mode)
    assert ".include model.spice" in text and ".include cells/daymux.spice" not in text
    assert "wrdata step_model.dat src pad" in text
    assert "pwl(0 0.6 1u 0.6 1.001u 1.1 2.5u 1.1 2.501u 0.6)" in text
    assert f".param mode={mode}\n" in text and f".param mode={1 - mode}" not in text


def test_the_step_files_keep_the_fast_names():
    assert fit.step_name("fast", "model") == "step_model"
    assert fit.step_name("slow", "transistor") == "step_slow_transistor"


def test_a_step_deck_without_its_includes_fails(monkeypatch, tmp_path):
    deck = tmp_path / "step.sp"
    deck.write_text(fit.STEP_BENCH.read_text().replace(".include benches/fixture.spice\n", ""))
    monkeypatch.setattr(fit, "STEP_BENCH", deck)
    with pytest.raises(MeasureError, match="expected one"):
        fit.step_deck("* none", "step_model", 1)


def test_fit_outside_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    completed = subprocess.run([sys.executable, str(ROOT / "model" / "fit.py")], cwd=ROOT, env=environment,
                               capture_output=True, text=True, timeout=60)

    class Result:
        returncode = completed.returncode
        stderr = completed.stderr
        figures = {}

    assert_fails(Result, "not set")


def test_unsettled_trial_counts_as_slow():
    def unsettled():
        raise MeasureError("pad has not settled before the segment ends after the edge at 502.500 ns")

    def broken():
        raise MeasureError("wake.dat: no column 'pad'")

    assert fit.unsettled_as_slow(unsettled) == math.inf
    assert fit.unsettled_as_slow(lambda: 5e-9) == 5e-9
    with pytest.raises(MeasureError, match="no column"):
        fit.unsettled_as_slow(broken)


@pytest.mark.parametrize("up, down", [(14e6, 42e6), (42e6, 14e6)])
def test_fast_slew_figure_is_the_lesser(up, down):
    values = params.read_params(CASES / "model_typical.params")
    values.update(sr_up_fast=up, sr_down_fast=down, sr_up_slow=1e6, sr_down_slow=1e6)
    lines = dict(line.split(" = ") for line in fit.figures(values))
    assert float(lines["slew_fast_vus"]) == pytest.approx(14.0)
    assert float(lines["slew_up_fast_vus"]) == pytest.approx(up / 1e6)
    assert float(lines["p2_fast_mhz"]) == pytest.approx(120.0)
    assert float(lines["q2_slow"]) == pytest.approx(0.959)
    assert float(lines["z1_slow_mhz"]) == pytest.approx(18.6)


@pytest.mark.parametrize("corner, temperature, expected", [
    ("ss_3v0_85C", "85", "ss_3v0_85C"),
    ("ss_3v0_85C", "-40", "ss_3v0_m40C"),
    ("tt_3v3_27C", "85.0", "tt_3v3_85C"),
    ("ff_3v6_m40C", "27", "ff_3v6_27C"),
    ("ss_3v0_85C_bcs", "85", "ss_3v0_85C_bcs"),
])
def test_parameter_file_is_named_by_the_temperature_it_ran_at(corner, temperature, expected):
    assert fit.place(corner, temperature) == expected


def test_parameter_file_name_needs_a_temperature():
    with pytest.raises(MeasureError):
        fit.place("ss_3v0_85C", "hot")
    with pytest.raises(MeasureError):
        fit.place("nokit_corner", "27")


# CHANNEL CHANGES

LEVELS = (0.3, 0.7, 1.1, 1.5)


def channel_record(path, sequence, delay, tau, segment=1e-6, step=0.5e-9):
    """SEL edges of the bench's channel deck, and a pad that holds, then settles on the new source with tau."""
    time = np.arange(0, segment * (len(sequence) + 1), step)
    pins = []
    for text in fit.select_points([(channel, segment) for channel in sequence], segment):
        points = np.array([[float(field.replace("{vctl*", "").replace("}", "")) for field in line.split()[1:]]
                           for line in text.splitlines()])
        pins.append(3.3 * np.interp(time, points[:, 0], points[:, 1]))
    pad = np.full_like(time, LEVELS[0])
    channels = (0,) + tuple(sequence)
    for index in range(1, len(channels)):
        start = index * segment + fit.SEL_EDGE / 2 + delay
        old, new = LEVELS[channels[index - 1]], LEVELS[channels[index]]
        moving = time >= start
        pad[moving] = new + (old - new) * np.exp(-(time[moving] - start) / tau)
    columns = {"sel0": pins[0], "sel1": pins[1]}
    columns.update({f"src{channel}": np.full_like(time, level) for channel, level in enumerate(LEVELS)})
    columns["pad"] = pad
    write_wrdata(path, "time", time, columns)
    return wrdata.read(path)


def test_select_points_follow_the_sequence():
    sel0, sel1 = fit.select_points([(1, 1e-6), (0, 2e-6), (3, 1e-6)], 0.5e-6)
    assert sel0.splitlines() == ["+ 0 0", "+ 5e-07 {vctl*0}", "+ 5.05e-07 {vctl*1}", "+ 1.5e-06 {vctl*1}",
                                 "+ 1.505e-06 {vctl*0}", "+ 3.5e-06 {vctl*0}", "+ 3.505e-06 {vctl*1}"]
    assert sel1.splitlines() == ["+ 0 0", "+ 3.5e-06 {vctl*0}", "+ 3.505e-06 {vctl*1}"]


def test_every_change_of_the_channel_decks_is_known():
    for mode, sequence in fit.CHANNEL_SEQUENCE.items():
        channels = [0] + [channel for channel, _ in sequence]
        pairs = set(zip(channels[:-1], channels[1:]))
        compared = pairs - set(fit.DELAY_CHANGES)
        assert {abs(new - old) for old, new in compared} == {1, 3}
        assert {(new, old) for old, new in compared} == compared
        assert mode == "slow" or pairs >= set(fit.DELAY_CHANGES)
    channels = [0] + [channel for channel, _ in fit.DELAY_SEQUENCE]
    assert list(zip(channels[:-1], channels[1:])) == list(fit.DELAY_CHANGES)


@pytest.mark.parametrize("delay, tau", [(30e-9, 8e-9), (15e-9, 16e-9)])
def test_channel_changes_of_a_known_record(tmp_path, delay, tau):
    changes = fit.channel_changes(channel_record(tmp_path / "channel.dat", (1, 0, 3, 0), delay, tau))
    assert [(change["old"], change["new"]) for change in changes] == [(0, 1), (1, 0), (0, 3), (3, 0)]
    for index, change in enumerate(changes, start=1):
        assert change["reference"] == pytest.approx(index * 1e-6 + 2.5e-9, abs=0.1e-9)
        assert change["settle"] == pytest.approx(delay + tau * math.log(1e3), rel=0.01)


def test_channel_changes_need_a_sel_change_and_every_column(tmp_path):
    table = channel_record(tmp_path / "channel.dat", (1,), 30e-9, 8e-9)
    time = table["time"]
    write_wrdata(tmp_path / "still.dat", "time", time, {"sel0": np.zeros_like(time), "sel1": np.zeros_like(time),
                                                         **{f"src{k}": np.full_like(time, LEVELS[k]) for k in range(4)},
                                                         "pad": np.full_like(time, 0.3)})
    with pytest.raises(MeasureError, match="no SEL change"):
        fit.channel_changes(wrdata.read(tmp_path / "still.dat"))
    write_wrdata(tmp_path / "short.dat", "time", time, {"sel0": table["sel0"], "sel1": table["sel1"], "pad": table["pad"]})
    with pytest.raises(MeasureError, match="src0"):
        fit.channel_changes(wrdata.read(tmp_path / "short.dat"))


def test_channel_change_that_never_settles_fails(tmp_path):
    table = channel_record(tmp_path / "channel.dat", (1, 0), 30e-9, 200e-9)
    with pytest.raises(MeasureError, match="^pad "):
        fit.channel_changes(table)


def test_channel_change_whose_pad_never_moves_fails(tmp_path):
    table = channel_record(tmp_path / "channel.dat", (3,), 30e-9, 8e-9)
    time = table["time"]
    columns = {"sel0": table["sel0"], "sel1": table["sel1"], "pad": np.full_like(time, LEVELS[0])}
    columns.update({f"src{k}": np.full_like(time, LEVELS[k]) for k in range(4)})
    write_wrdata(tmp_path / "stuck.dat", "time", time, columns)
    with pytest.raises(MeasureError, match="^pad .* from channel 3's source"):
        fit.channel_changes(wrdata.read(tmp_path / "stuck.dat"), arrival=True)
    assert fit.unsettled_as_slow(lambda: fit.channel_changes(wrdata.read(tmp_path / "stuck.dat"), arrival=True)) == math.inf
    assert fit.channel_changes(wrdata.read(tmp_path / "stuck.dat"))[0]["settle"] == 0


def changes(*times):
    pairs = [(0, 1), (1, 0), (0, 3), (3, 0)]
    return [{"old": old, "new": new, "reference": 0.0, "settle": settle} for (old, new), settle in zip(pairs, times)]


@pytest.mark.parametrize("model, expected", [
    (changes(88e-9, 80e-9, 100e-9, 100e-9), (10.0, (0, 1))),
    (changes(80e-9, 80e-9, 100e-9, 115e-9), (15.0, (3, 0))),
    (changes(80e-9, 72e-9, 100e-9, 100e-9), (10.0, (1, 0))),
])
def test_channel_error_is_the_worst_change_in_either_direction(model, expected):
    error, pair = fit.channel_error(changes(80e-9, 80e-9, 100e-9, 100e-9), model)
    assert (round(error, 6), pair) == expected


def test_channel_error_leaves_out_the_fitted_changes():
    transistor, model = changes(80e-9, 80e-9, 100e-9, 100e-9), changes(80e-9, 80e-9, 150e-9, 104e-9)
    assert fit.channel_error(transistor, model, ((0, 3),)) == (pytest.approx(4.0), (3, 0))
    with pytest.raises(MeasureError, match="no channel change left"):
        fit.channel_error(transistor[:1], model[:1], ((0, 1),))


def test_channel_error_refuses_different_changes():
    model = changes(80e-9, 80e-9, 100e-9, 100e-9)
    model[2]["new"] = 2
    with pytest.raises(MeasureError, match="different channel changes"):
        fit.channel_error(changes(80e-9, 80e-9, 100e-9, 100e-9), model)
    with pytest.raises(MeasureError, match="different channel changes"):
        fit.channel_error(changes(80e-9, 80e-9, 100e-9, 100e-9), model[:3])


def test_mean_settling_needs_every_change():
    record = changes(80e-9, 60e-9, 100e-9, 100e-9)
    assert fit.mean_settling(record, ((0, 1), (1, 0))) == pytest.approx(70e-9)
    with pytest.raises(MeasureError, match="1 of the 2"):
        fit.mean_settling(record, ((0, 1), (0, 2)))


# LOAD

def test_fixture_load_reads_the_tester_capacitor(monkeypatch, tmp_path):
    assert fit.fixture_load() == pytest.approx(20e-12)
    fixture = tmp_path / "fixture.spice"
    fixture.write_text(fit.FIXTURE.read_text().replace("Ctester pad 0 20p", "Ctester pad 0 twenty"))
    monkeypatch.setattr(fit, "FIXTURE", fixture)
    with pytest.raises(MeasureError, match="no tester capacitor"):
        fit.fixture_load()


def test_loaded_fixture_changes_only_the_tester(tmp_path):
    bench = fit.Bench(tmp_path, "header.spice", "netlist.spice", 3.0)
    path = bench.fixture(30e-12)
    assert path.read_text() == fit.FIXTURE.read_text().replace("Ctester pad 0 20p", "Ctester pad 0 3e-11")
    assert bench.fixture() == fit.FIXTURE


def test_output_capacitance_leaves_out_the_tester():
    class Network:
        index = {"fb": 0, "pad": 1}
        capacitance = np.array([[2.1e-12, -0.1e-12], [-0.1e-12, 20.9e-12]])

    assert fit.output_capacitance(Network, 20e-12) == pytest.approx(3.0e-12)
    with pytest.raises(MeasureError, match="less than"):
        fit.output_capacitance(Network, 30e-12)
