import argparse
import math
import os
import re
import shutil
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import settling  # noqa: E402
import nodal  # noqa: E402
import smallsignal  # noqa: E402
import wrdata  # noqa: E402
from params import MODE_PARAMETERS, MODEL_PARAMETERS, model_card, write_params  # noqa: E402
from wrdata import MeasureError, format_figure  # noqa: E402

DECKS = ROOT / "model" / "decks"
STEP_BENCH = ROOT / "benches" / "step.sp"  # the deck of the settling rows, run on both views
FIXTURE = ROOT / "benches" / "fixture.spice"
SOURCE = ROOT / "model" / "daymux.va"
PARAMS = ROOT / "build" / "model"
MODES = {"fast": 1, "slow": 0}

# fb, the output ahead of rsil, in the transistors and inside the model's instance
TRANSISTOR_FB = "xdut.fb"
MODEL_FB = "n.xdut.nport#fb"

# Longest time steps of the wake and channel decks. On the transistors, against 2 ns and 0.5 ns,
# they move the wake and power-down times by under 0.2% and the channel changes' settling by
# under 1 ns, at a third less simulator time. The model's runs take little time and keep the
# shorter steps: on its smooth wake a 10 ns step moved the 1 mV crossing by 3%.
TRANSISTOR_STEPS = {"wake_tmax": "10n", "channel_tmax": "2n"}
MODEL_STEPS = {"wake_tmax": "2n", "channel_tmax": "0.5n"}

HIGH_LOOP_GAIN = 20  # DC gain and first pole fitted where the loop gain is above this
CROSSING_BAND = (0.2, 10)  # loop gain over which f_u, p2, q2 and z1 are fitted

# Bounds of the fit: f_u, p2 and z1 as multiples of the gain-bandwidth read at low frequency, q2 as is.
# A parameter that ends at its bound is no fit, so the bench stops there.
FIT_BOUNDS = {"fu": (0.5, 2), "p2": (0.5, 100), "q2": (0.1, 10), "z1": (0.3, 100)}
AT_BOUND = 0.01  # in log, 1%
FIT_STARTS = {"p2": (2, 5, 10), "q2": (0.4, 0.9), "z1": (1, 3, 10)}

SLEW_BAND = (0.3, 0.7)  # share of the 0.3 to 1.5 V step over which the slope is read
POWERED_DOWN = 0.02  # V, the specification's powered-down level at the pad
OFFSET_WINDOW = (100e-9, 20e-9)  # before EN falls
PULLDOWN_LEVEL = 0.3  # V on the pad while the pull-down discharges it
WAKE_FALL = {"fast": 2.0e-6, "slow": 3.5e-6}
WAKE_AFTER = 0.3e-6
WAKE_LEVEL = 1.0  # V, the input of the fitted wake and power-down
HIGH_LEVEL = 1.5  # V, the input of the compared wake, which the fit does not use
HIGH_STOP = 2.2e-6  # s, long enough for the slow mode's wake in either mode
TIME_TOLERANCE = 0.005  # of the transistors' time, for tau_wake, tau_off and vwind
SEARCH_STEPS = 20
JUMP = 1e-3  # relative span of tau across which the measured time jumps rather than moves

# Windup bound: trials from half to sixteen times its first guess, then refined around the best.
# A settling time 5% off costs as much as an overshoot half a percent of the step off, so the
# settling time leads and the overshoot picks between the bounds that meet it.
WINDUP_SPAN = (0.5, 16)
WINDUP_GROWTH = 1.25
GOLDEN_STEPS = 12
SETTLE_WEIGHT = 0.05
OVERSHOOT_WEIGHT = 0.5  # % of the step

# Channel changes from channel 0, each with its segment in seconds, and 5 ns SEL edges. The delay
# is fitted on the 0.8 V change to channel 2 and back, and the 0.4 and 1.2 V changes are compared.
CHANNEL_START = 0.2e-6
# The fast segments are as long as the slow ones, 1.3 us for the changes of 0.8 V and more, so
# that a port whose fast mode has lost its bias current still settles in them and the bench
# gives its other figures.
CHANNEL_SEQUENCE = {
    "fast": ((1, 0.7e-6), (2, 0.7e-6), (3, 0.7e-6), (0, 1.3e-6), (3, 1.3e-6), (2, 0.7e-6), (1, 0.7e-6),
             (0, 0.7e-6), (2, 1.3e-6), (0, 1.3e-6)),
    "slow": ((3, 1.3e-6), (2, 0.7e-6), (3, 0.7e-6), (0, 0.7e-6)),
}
DELAY_CHANGES = ((0, 2), (2, 0))
DELAY_SEQUENCE = ((2, 1.3e-6), (0, 1.3e-6))  # the model's trials, fast mode
SEL_EDGE = 5e-9
CHANGE_GROUP = 10e-9  # SEL crossings closer than this are one change
ARRIVAL = 20e-3  # V, largest distance of the pad from the new source at the end of a change's segment
DELAY_START = 1e-9

# Tester capacitances of the load comparison, fast mode
LOADS = {"10pf": 10e-12, "30pf": 30e-12}
TESTER = re.compile(r"^Ctester\s+pad\s+0\s+([0-9.]+)([a-z]?)\s*$", re.M | re.I)

ERROR = re.compile(r"^\s*error|simulation interrupted|no convergence|timestep too small|aborted", re.I | re.M)


# DECKS

def fill(template, **fields):
    text = (DECKS / template).read_text()
    for name, value in fields.items():
        text = text.replace(f"@{name}@", str(value))
    left = re.findall(r"@[a-z0-9_]+@", text)
    if left:
        raise MeasureError(f"{template}: no value for {', '.join(sorted(set(left)))}")
    return text


# The fit's runs on the transistors depend on nothing that the fit finds, so they are started
# ahead, two at a time, in the order that the fit uses them, while the fit goes on with the
# model's runs. The sign-off starts its command benches after the runs of its decks, so the five
# corners' fits end the run, and one run at a time each left three of the eight cores idle.
AHEAD_RUNS = 2


class Ahead:
    """Runs started ahead of their use; simulate() waits for a started run rather than running it again."""

    def __init__(self):
        self.pool = None
        self.started = {}

    def start(self, folder, name, text):
        if self.pool is None:
            self.pool = ThreadPoolExecutor(max_workers=AHEAD_RUNS)
        self.started[(Path(folder), name)] = (text, self.pool.submit(run_deck, Path(folder), name, text))

    def take(self, folder, name, text):
        """The started run of this deck, or None where none was started."""
        entry = self.started.pop((Path(folder), name), None)
        if entry is None:
            return None
        started, future = entry
        if started != text:
            raise MeasureError(f"{name}: the deck started ahead differs from the one asked for")
        return future

    def stop(self):
        """Drop the runs not begun yet and wait for those running."""
        if self.pool is not None:
            self.pool.shutdown(wait=True, cancel_futures=True)
            self.pool = None
        self.started.clear()


AHEAD = Ahead()


def simulate(folder, name, text):
    """Run one deck with ngspice in folder, or wait for it where it was started ahead; a failed run raises."""
    future = AHEAD.take(folder, name, text)
    if future is None:
        run_deck(Path(folder), name, text)
    else:
        future.result()


def run_deck(folder, name, text):
    deck = folder / f"{name}.sp"
    deck.write_text(text)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0 or ERROR.search(log):
        raise MeasureError(f"{name}: ngspice failed, see {folder / (name + '.log')}")


class Bench:
    def __init__(self, folder, header, netlist, vdd):
        self.folder = Path(folder)
        self.header = Path(header)
        self.netlist = Path(netlist)
        self.vdd = vdd
        self.osdi = self.folder / "daymux.osdi"
        self.fixtures = {}

    def fixture(self, load=None):
        """The bench fixture, or a copy in the run folder with the tester's capacitance set to load."""
        if load is None:
            return FIXTURE
        if load not in self.fixtures:  # written once: a run started ahead may be reading it
            text, count = TESTER.subn(f"Ctester pad 0 {load:.6g}", FIXTURE.read_text())
            if count != 1:
                raise MeasureError(f"{FIXTURE.name}: expected one tester capacitor")
            path = self.folder / f"fixture_{load * 1e12:g}pf.spice"
            path.write_text(text)
            self.fixtures[load] = path
        return self.fixtures[load]

    def transistors(self, load=None):
        paths = (self.header, self.netlist, ROOT / "cells" / "daymux.spice", self.fixture(load))
        return {"includes": "\n".join(f".include {path}" for path in paths), "fb": TRANSISTOR_FB, **TRANSISTOR_STEPS}

    def model(self, values, name="model", load=None):
        card = self.folder / f"{name}.spice"
        card.write_text(fill("model.spice", osdi=self.osdi, parameters=model_card(values, load or values["cfit"])))
        paths = (self.header, card, self.fixture(load))
        return {"includes": "\n".join(f".include {path}" for path in paths), "fb": MODEL_FB, **MODEL_STEPS}

    def compile(self):
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(self.osdi)], capture_output=True, text=True)
        (self.folder / "openvaf.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not self.osdi.is_file():
            raise MeasureError(f"openvaf failed on {SOURCE.name}, see {self.folder / 'openvaf.log'}")

    def run(self, template, tag, dut, ahead=False, **fields):
        """The record of a deck of model/decks; with ahead, the run is only started and nothing is returned."""
        return self.launch(f"{Path(template).stem}_{tag}", fill(template, tag=tag, **dut, **fields), ahead)

    def step(self, name, dut, level, ahead=False):
        """The record of the step row's own deck on this view, as run()."""
        return self.launch(name, step_deck(dut["includes"], name, level), ahead)

    def launch(self, name, text, ahead):
        if ahead:
            AHEAD.start(self.folder, name, text)
            return None
        simulate(self.folder, name, text)
        return wrdata.read(self.folder / f"{name}.dat")

    def wake(self, mode, dut, tag, ahead=False):
        fall = WAKE_FALL[mode]
        return self.run("wake.sp", tag, dut, ahead, mode=MODES[mode], level=WAKE_LEVEL, fall=f"{fall:g}",
                        stop=f"{fall + WAKE_AFTER:g}")

    def channel(self, mode, dut, tag, sequence=None, ahead=False):
        sequence = sequence or CHANNEL_SEQUENCE[mode]
        sel0, sel1 = select_points(sequence)
        return self.run("channel.sp", tag, dut, ahead, mode=MODES[mode], sel0_points=sel0, sel1_points=sel1,
                        stop=f"{CHANNEL_START + sum(segment for _, segment in sequence):.9g}")

    def wake_high(self, mode, dut, tag, ahead=False):
        """The wake alone at the top of the input range, EN falling after the record ends."""
        return self.run("wake.sp", tag, dut, ahead, mode=MODES[mode], level=HIGH_LEVEL, fall=f"{2 * HIGH_STOP:g}",
                        stop=f"{HIGH_STOP:g}")


# CLOSED-LOOP RESPONSE

def loop_response(frequency, gain, p1, p2, q2, z1):
    s = 2j * np.pi * frequency
    pair = 1 + s / (2 * np.pi * p2 * q2) + (s / (2 * np.pi * p2)) ** 2
    return gain * (1 + s / (2 * np.pi * z1)) / ((1 + s / (2 * np.pi * p1)) * pair)


def closed_response(frequency, gain, p1, p2, q2, z1):
    loop = loop_response(frequency, gain, p1, p2, q2, z1)
    return loop / (1 + loop)


def low_frequency_fit(frequency, closed):
    """DC loop gain and gain-bandwidth from 1/A = (1 + j f / p1) / a0 where the loop gain is high."""
    inverse = (1 - closed) / closed
    high = np.abs(inverse) < 1 / HIGH_LOOP_GAIN
    if np.count_nonzero(high) < 3:
        raise MeasureError(f"fewer than three points with a loop gain above {HIGH_LOOP_GAIN}")
    f = frequency[high]
    real = np.polyfit(f**2, inverse.real[high], 1)
    imaginary = np.polyfit(f, inverse.imag[high] / f, 2)
    if real[-1] <= 0 or imaginary[-1] <= 0:
        raise MeasureError("the loop gain at low frequency is not that of a stable follower")
    gain = 1 / real[-1]
    bandwidth = 1 / imaginary[-1]
    return gain, bandwidth


def fit_closed_loop(frequency, closed):
    """a0, p1, p2, q2 and z1 of a loop gain a0 (1 + s/z1) / ((1 + s/p1)(1 + s/(p2 q2) + s^2/p2^2)).

    The DC gain comes from where the loop gain is high, the rest from the loop gain around its
    unity crossing, which sets the closed-loop poles. A parameter left at a bound of the fit
    raises.
    """
    frequency = np.asarray(frequency, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("closed-loop response needs ten or more increasing frequencies")
    gain, bandwidth = low_frequency_fit(frequency, closed)

    loop = closed / (1 - closed)
    band = (np.abs(loop) <= CROSSING_BAND[1]) & (np.abs(loop) >= CROSSING_BAND[0])
    if np.count_nonzero(band) < 8:
        raise MeasureError(f"fewer than eight points with a loop gain from {CROSSING_BAND[0]} to {CROSSING_BAND[1]}")
    f, measured = frequency[band], loop[band]

    scale = np.array([bandwidth, bandwidth, 1, bandwidth])
    low = np.log([FIT_BOUNDS[name][0] for name in FIT_BOUNDS] * scale)
    high = np.log([FIT_BOUNDS[name][1] for name in FIT_BOUNDS] * scale)

    def residual(theta):
        unity, pole, quality, zero = np.exp(np.clip(theta, low, high))
        ratio = np.log(loop_response(f, gain, unity / gain, pole, quality, zero) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    best = None
    for pole in FIT_STARTS["p2"]:
        for quality in FIT_STARTS["q2"]:
            for zero in FIT_STARTS["z1"]:
                theta = np.clip(levenberg_marquardt(residual, np.log([bandwidth, pole * bandwidth, quality,
                                                                      zero * bandwidth])), low, high)
                cost = float(residual(theta) @ residual(theta))
                if best is None or cost < best[1]:
                    best = (theta, cost)
    theta = best[0]
    ends = [name for name, value, bottom, top in zip(FIT_BOUNDS, theta, low, high)
            if value - bottom < AT_BOUND or top - value < AT_BOUND]
    if ends:
        raise MeasureError(f"{', '.join(ends)} at a bound of the loop-gain fit")
    unity, pole, quality, zero = np.exp(theta)
    return {"a0": gain, "p1": unity / gain, "p2": pole, "q2": quality, "z1": zero,
            "fit_rms": math.sqrt(best[1] / (2 * f.size))}


def levenberg_marquardt(residual, theta, iterations=200):
    theta = np.array(theta, dtype=float)
    current = residual(theta)
    cost = current @ current
    damping = 1e-3
    for _ in range(iterations):
        jacobian = np.empty((current.size, theta.size))
        for index in range(theta.size):
            step = np.zeros_like(theta)
            step[index] = 1e-6
            jacobian[:, index] = (residual(theta + step) - current) / 1e-6
        normal = jacobian.T @ jacobian
        gradient = jacobian.T @ current
        while True:
            move = np.linalg.solve(normal + damping * np.diag(np.diag(normal) + 1e-12), -gradient)
            trial = residual(theta + move)
            if trial @ trial < cost:
                theta, current, cost = theta + move, trial, trial @ trial
                damping = max(damping / 3, 1e-9)
                break
            damping *= 4
            if damping > 1e9:
                return theta
        if np.max(np.abs(move)) < 1e-9:
            break
    return theta


# STEPS

def crossing_after(time, signal, level, start, direction):
    for position, sense in wrdata.crossings(time, signal, level):
        if position >= start and sense == direction:
            return position
    raise MeasureError(f"pad never crosses {level:.4g} V after {start * 1e9:.1f} ns")


def slew_rates(time, source, pad):
    """Rising and falling slopes of the pad, in V/s, over the middle of each source edge."""
    rates = {}
    for edge in settling.edges(time, source, "src"):
        first, second = (edge.before + share * (edge.after - edge.before) for share in SLEW_BAND)
        direction = 1 if edge.rising else -1
        start = crossing_after(time, pad, first, edge.reference, direction)
        stop = crossing_after(time, pad, second, start, direction)
        rate = abs(second - first) / (stop - start)
        key = "up" if edge.rising else "down"
        rates[key] = min(rates.get(key, rate), rate)
    for key in ("up", "down"):
        if key not in rates:
            raise MeasureError(f"no {'rising' if key == 'up' else 'falling'} edge on src")
    return rates["up"], rates["down"]


def swing(source, pad):
    if source.size < 10:
        raise MeasureError("DC sweep holds fewer than ten points")
    return float(np.min(pad)), float(np.max(pad))


# WAKE AND POWER-DOWN

def enable_edges(time, enable):
    edges = settling.edges(time, enable, "en")
    rising = [edge for edge in edges if edge.rising]
    falling = [edge for edge in edges if not edge.rising]
    if len(rising) != 1 or len(falling) != 1 or falling[0].reference < rising[0].reference:
        raise MeasureError("the wake record needs one EN rise followed by one EN fall")
    return rising[0], falling[0]


def powerdown_time(time, enable, pad):
    """From EN's falling mid-crossing to the pad's last fall below the powered-down level."""
    _, fall = enable_edges(time, enable)
    after = time >= fall.reference
    above = np.flatnonzero(after & (pad > POWERED_DOWN))
    if above.size == 0:
        return 0.0
    index = above[-1]
    if index == time.size - 1:
        raise MeasureError(f"pad stays above {POWERED_DOWN * 1e3:g} mV after EN falls")
    t0, t1, p0, p1 = time[index], time[index + 1], pad[index], pad[index + 1]
    return float(t0 + (POWERED_DOWN - p0) * (t1 - t0) / (p1 - p0) - fall.reference)


def settled_levels(table):
    """Mean source, fb, pad and load current over the window before EN falls."""
    time, enable = table.require("time", "en")
    _, fall = enable_edges(time, enable)
    window = (time >= fall.reference - OFFSET_WINDOW[0]) & (time <= fall.reference - OFFSET_WINDOW[1])
    if np.count_nonzero(window) < 5:
        raise MeasureError("too few points before EN falls")
    return [float(np.mean(table[name][window])) for name in ("src", "fb", "pad", "load")]


def offset_and_rsil(table, gain):
    """Input offset of the model's first stage and the series resistance from the settled levels."""
    source, fb, pad, load = settled_levels(table)
    if load <= 0:
        raise MeasureError("no load current through the tester resistor")
    return fb * (1 + gain) / gain - source, (fb - pad) / load


def pulldown_resistance(table, rsil):
    """Pull-down from fb to vss while it discharges the pad through rsil: fb / rpd = (pad - fb) / rsil."""
    time, enable, fb, pad = table.require("time", "en", "fb", "pad")
    _, fall = enable_edges(time, enable)
    moment = crossing_after(time, pad, PULLDOWN_LEVEL, fall.reference, -1)
    level_fb, level_pad = wrdata.sample(time, fb, moment), wrdata.sample(time, pad, moment)
    if not 0 < level_fb < level_pad:
        raise MeasureError("fb is not between vss and the pad while the pad discharges")
    return rsil * level_fb / (level_pad - level_fb)


def unsettled_as_slow(measure):
    """A time measured on a trial model, or infinity where the trial has not settled in its record."""
    try:
        return measure()
    except MeasureError as error:
        if str(error).startswith("pad "):
            return math.inf
        raise


def search(evaluate, target, guess):
    """Time constant at which evaluate(tau), rising with tau, meets target, by bisection in log tau.

    A time to the last exit of a band jumps where a ring of the record grows across the band's
    edge. Where the bisection closes on such a jump across the target, the side nearer the target
    is taken, so the bench's log shows the time that the model reaches.
    """
    low = high = None
    tried = []
    tau = guess
    for _ in range(SEARCH_STEPS):
        value = evaluate(tau)
        tried.append((abs(value - target), tau))
        if abs(value - target) <= TIME_TOLERANCE * target:
            return tau
        if value < target:
            low = tau
        else:
            high = tau
        if low and high and high / low < 1 + JUMP:
            return min(tried)[1]
        tau = math.sqrt(low * high) if low and high else (tau * 4 if high is None else tau / 4)
    raise MeasureError(f"no time constant meets {target * 1e9:.4g} ns in {SEARCH_STEPS} runs")


def least(evaluate, trials):
    """Refine the least of the trials between its neighbours by golden-section search in log."""
    index = min(range(len(trials)), key=lambda position: trials[position][1])
    low = math.log(trials[max(index - 1, 0)][0])
    high = math.log(trials[min(index + 1, len(trials) - 1)][0])
    best = trials[index]
    ratio = (math.sqrt(5) - 1) / 2
    first, second = high - ratio * (high - low), low + ratio * (high - low)
    first_cost, second_cost = evaluate(math.exp(first)), evaluate(math.exp(second))
    for _ in range(GOLDEN_STEPS):
        best = min(best, (math.exp(first), first_cost), (math.exp(second), second_cost), key=lambda trial: trial[1])
        if first_cost < second_cost:
            high, second, second_cost = second, first, first_cost
            first = high - ratio * (high - low)
            first_cost = evaluate(math.exp(first))
        else:
            low, first, first_cost = first, second, second_cost
            second = low + ratio * (high - low)
            second_cost = evaluate(math.exp(second))
    return min(best, (math.exp(first), first_cost), (math.exp(second), second_cost), key=lambda trial: trial[1])


def rise_figures(table):
    """0.1% settling time and overshoot (% of the step) of the first rising edge on src."""
    time, source, pad = table.require("time", "src", "pad")
    edge = next((edge for edge in settling.edges(time, source, "src") if edge.rising), None)
    if edge is None:
        raise MeasureError("no rising edge found on src")
    overshoot = settling.overshoot(time, pad, edge)
    settle = unsettled_as_slow(lambda: settling.settling_time(time, pad, edge.reference, edge.end,
                                                              settling.STEP_BAND * edge.height))
    return settle, overshoot


def windup_cost(figures, target):
    """How far a trial's rising edge is from the transistors' in settling time and overshoot."""
    (settle, overshoot), (target_settle, target_overshoot) = figures, target
    return ((settle - target_settle) / (target_settle * SETTLE_WEIGHT)) ** 2 \
        + ((overshoot - target_overshoot) / OVERSHOOT_WEIGHT) ** 2


def windup_fit(evaluate, target, start):
    """Windup bound whose rising edge settles and overshoots nearest the transistors', and its figures.

    The settling time alone is met at two bounds, one short of the overshoot and one past it,
    so the overshoot picks between them. The best of a geometric series of trials is refined
    between its neighbours, and a best at either end of the series raises.
    """
    results = {}

    def cost(bound):
        if bound not in results:
            results[bound] = evaluate(bound)
        return windup_cost(results[bound], target)

    count = int(math.log(WINDUP_SPAN[1] / WINDUP_SPAN[0]) / math.log(WINDUP_GROWTH)) + 1
    trials = [(bound, cost(bound)) for bound in start * WINDUP_SPAN[0] * WINDUP_GROWTH ** np.arange(count)]
    index = min(range(count), key=lambda position: trials[position][1])
    if index in (0, count - 1) or not math.isfinite(trials[index][1]):
        raise MeasureError(f"the windup bound's best trial, {trials[index][0] * 1e3:.4g} mV, is at an end of its search")
    bound, _ = least(cost, trials)
    return bound, results[bound]


# CHANNEL CHANGES

def select_points(sequence, start=CHANNEL_START):
    """PWL points of sel0 and sel1 from channel 0 through sequence, (channel, segment) pairs, the first change at start."""
    moments, channels = [start], [0]
    for channel, segment in sequence:
        channels.append(channel)
        moments.append(moments[-1] + segment)
    result = []
    for bit in (0, 1):
        points = ["+ 0 0"]
        for index in range(1, len(channels)):
            before, after = (channels[index - 1] >> bit) & 1, (channels[index] >> bit) & 1
            if before != after:
                moment = moments[index - 1]
                points += [f"+ {moment:.9g} {{vctl*{before}}}", f"+ {moment + SEL_EDGE:.9g} {{vctl*{after}}}"]
        result.append("\n".join(points))
    return result


def channel_changes(table, arrival=False):
    """Each SEL change: old and new channel, reference at the first SEL mid-crossing, and 0.1% settling time.

    With arrival, a change whose pad ends more than ARRIVAL from the new source raises as unsettled,
    so that a trial model too slow to switch within its segment does not read as settled at once.

    The band is 0.1% of the difference between the two channels' sources, and the segment ends
    CHANGE_GROUP ahead of the next change.
    """
    time, sel0, sel1, pad = table.require("time", "sel0", "sel1", "pad")
    sources = table.require("src0", "src1", "src2", "src3")
    threshold = max(float(np.max(sel0)), float(np.max(sel1))) / 2
    moments = sorted(position for pin in (sel0, sel1) for position, _ in wrdata.crossings(time, pin, threshold))
    if not moments:
        raise MeasureError("no SEL change in the record")
    groups = []
    for moment in moments:
        if groups and moment - groups[-1][-1] < CHANGE_GROUP:
            groups[-1].append(moment)
        else:
            groups.append([moment])

    def channel(moment):
        return 2 * (wrdata.sample(time, sel1, moment) > threshold) + (wrdata.sample(time, sel0, moment) > threshold)

    result = []
    for index, group in enumerate(groups):
        reference = group[0]
        end = groups[index + 1][0] - CHANGE_GROUP if index + 1 < len(groups) else float(time[-1])
        old, new = channel(reference - CHANGE_GROUP), channel(group[-1] + CHANGE_GROUP)
        if old == new:
            raise MeasureError(f"SEL moves at {reference * 1e9:.1f} ns but the channel stays {old}")
        height = abs(wrdata.sample(time, sources[new], end) - wrdata.sample(time, sources[old], end))
        if height <= 0:
            raise MeasureError(f"channels {old} and {new} have the same source level")
        left = abs(wrdata.sample(time, pad, end) - wrdata.sample(time, sources[new], end))
        if arrival and left > ARRIVAL:
            raise MeasureError(f"pad {left * 1e3:.1f} mV from channel {new}'s source at {end * 1e9:.1f} ns,"
                               f" after the change from channel {old}")
        settle = settling.settling_time(time, pad, reference, end, settling.STEP_BAND * height)
        result.append({"old": old, "new": new, "reference": reference, "settle": settle})
    return result


def channel_error(transistor, model, left_out=()):
    """Worst error of the model's channel-change settling in percent of the transistors', and its change."""
    pairs = [(change["old"], change["new"]) for change in transistor]
    if pairs != [(change["old"], change["new"]) for change in model]:
        raise MeasureError("the model and the transistors made different channel changes")
    worst = None
    for pair, ours, theirs in zip(pairs, model, transistor):
        if pair in left_out:
            continue
        error = abs(ours["settle"] - theirs["settle"]) / theirs["settle"] * 100
        if worst is None or error > worst[0]:
            worst = (error, pair)
    if worst is None:
        raise MeasureError("no channel change left to compare")
    return worst


def mean_settling(changes, pairs):
    times = [change["settle"] for change in changes if (change["old"], change["new"]) in pairs]
    if len(times) != len(pairs):
        raise MeasureError(f"the record holds {len(times)} of the {len(pairs)} changes {pairs}")
    return sum(times) / len(times)


def fit_delay(bench, values, transistor, log):
    """SEL-to-gate delay at which the model's fast 0.8 V changes settle as the transistors' do, on average."""
    target = mean_settling(transistor, DELAY_CHANGES)

    def evaluate(delay):
        dut = bench.model(dict(values, tsel=delay), "model_channel")
        record = bench.channel("fast", dut, "delay_model", DELAY_SEQUENCE)
        return unsettled_as_slow(lambda: mean_settling(channel_changes(record, arrival=True), DELAY_CHANGES))

    first = evaluate(DELAY_START)
    delay = search(evaluate, target, max(target - first + DELAY_START, DELAY_START))
    log.append(f"# fast: 0.8 V channel changes settle in {target * 1e9:.4g} ns on average on transistors, "
               f"{first * 1e9:.4g} ns on the model without delay; delay {delay * 1e9:.4g} ns")
    return delay


# LOAD

def fixture_load():
    """The tester's capacitance in the bench fixture, F."""
    match = TESTER.search(FIXTURE.read_text())
    if not match or match[2].lower() not in smallsignal.SUFFIX:
        raise MeasureError(f"{FIXTURE.name}: no tester capacitor read")
    return float(match[1]) * smallsignal.SUFFIX[match[2].lower()]


def output_capacitance(network, load):
    """Capacitance on fb and the pad besides the tester's, from the nodal network."""
    total = sum(network.capacitance[network.index[node], network.index[node]] for node in (nodal.OUTPUT, nodal.PAD))
    if total <= load:
        raise MeasureError("the nodal network holds less than the tester's capacitance at the output")
    return total - load


# COMPARISON

def settle_error(transistor, model):
    """Larger of the rise and fall errors of the model's settling time, in percent of the transistors'."""
    return max(abs(model[key] - transistor[key]) / transistor[key] * 100 for key in ("rise_ns", "fall_ns"))


# FIGURES

def figures(values):
    lines = []
    for mode in MODES:
        value = {name: values[f"{name}_{mode}"] for name in MODE_PARAMETERS}
        lines += [
            format_figure(f"a0_{mode}_db", 20 * math.log10(value["a0"])),
            format_figure(f"p1_{mode}_khz", value["p1"] / 1e3),
            format_figure(f"fu_{mode}_mhz", value["a0"] * value["p1"] / 1e6),
            format_figure(f"p2_{mode}_mhz", value["p2"] / 1e6),
            format_figure(f"q2_{mode}", value["q2"]),
            format_figure(f"z1_{mode}_mhz", value["z1"] / 1e6),
            format_figure(f"slew_up_{mode}_vus", value["sr_up"] / 1e6),
            format_figure(f"slew_down_{mode}_vus", value["sr_down"] / 1e6),
            format_figure(f"swing_low_{mode}_v", value["swing_low"]),
            format_figure(f"swing_high_{mode}_v", value["swing_high"]),
            format_figure(f"vos_{mode}_mv", value["vos"] * 1e3),
            format_figure(f"tau_wake_{mode}_us", value["tau_wake"] * 1e6),
            format_figure(f"tau_off_{mode}_ns", value["tau_off"] * 1e9),
            format_figure(f"vwind_{mode}_mv", value["vwind"] * 1e3),
        ]
    lines += [
        format_figure("slew_fast_vus", min(values["sr_up_fast"], values["sr_down_fast"]) / 1e6),
        format_figure("rsil_ohm", values["rsil"]),
        format_figure("rpd_ohm", values["rpd"]),
        format_figure("delay_ns", values["tsel"] * 1e9),
        format_figure("cout_pf", values["cout"] * 1e12),
    ]
    return lines


# FIT

def measure(bench, log):
    """Parameters read directly from the transistors, and the times that the model must meet."""
    transistors = bench.transistors()
    values = {}
    targets = {}
    records = {}
    for mode, level in MODES.items():
        response = bench.run("ac.sp", mode, transistors, mode=level)
        frequency, source, fb = response.require("frequency", "src", "fb")
        loop = fit_closed_loop(frequency, fb / source)
        log.append(f"# {mode}: loop gain fitted within {loop.pop('fit_rms') * 100:.3g}% rms from {CROSSING_BAND[0]:g} "
                   f"to {CROSSING_BAND[1]:g}")
        for name, value in loop.items():
            values[f"{name}_{mode}"] = value

        sweep = bench.run("dc.sp", mode, transistors, mode=level, top=bench.vdd)
        values[f"swing_low_{mode}"], values[f"swing_high_{mode}"] = swing(sweep[sweep.scale], sweep["pad"])

        step = bench.run("slew.sp", mode, transistors, mode=level)
        values[f"sr_up_{mode}"], values[f"sr_down_{mode}"] = slew_rates(*step.require("time", "src", "pad"))
        targets[f"rise_{mode}"] = rise_figures(step)
        if not math.isfinite(targets[f"rise_{mode}"][0]):
            raise MeasureError(f"slew_{mode}: the transistors' rising edge does not settle in its record")

        records[mode] = record = bench.wake(mode, transistors, mode)
        values[f"vos_{mode}"], rsil = offset_and_rsil(record, values[f"a0_{mode}"])
        values.setdefault("rsil", rsil)
        log.append(f"# {mode}: series resistance {rsil:.5g} ohm")
        targets[f"wake_{mode}"] = settling.wake_figures(record)[0]["wake_us"] * 1e-6
        targets[f"off_{mode}"] = powerdown_time(*record.require("time", "en", "pad"))

    values["rpd"] = pulldown_resistance(records["fast"], values["rsil"])
    return values, targets


def fit(bench, log):
    values, targets = measure(bench, log)

    # starting values of the parameters that the model fits against the transistors; the delay and
    # the output capacitance are set after the rest, and no run before then moves SEL or the load
    values.update(tsel=DELAY_START, cfit=fixture_load(), cout=0.0)
    for mode in MODES:
        values[f"vwind_{mode}"] = 1.5 * values[f"sr_up_{mode}"] / (2 * math.pi * values[f"p2_{mode}"])
        values[f"tau_wake_{mode}"] = targets[f"wake_{mode}"] / 4
        values[f"tau_off_{mode}"] = targets[f"off_{mode}"] / 4

    # windup, on the settling and overshoot of the large rising step
    for mode, level in MODES.items():
        def model_rise(bound):
            trial = dict(values, **{f"vwind_{mode}": bound})
            return rise_figures(bench.run("slew.sp", f"{mode}_model", bench.model(trial, f"model_{mode}"), mode=level))

        target = targets[f"rise_{mode}"]
        values[f"vwind_{mode}"], (settle, overshoot) = windup_fit(model_rise, target, values[f"vwind_{mode}"])
        log.append(f"# {mode}: 0.3 to 1.5 V rise settles in {target[0] * 1e9:.4g} ns with {target[1]:.3g}% overshoot "
                   f"on transistors, {settle * 1e9:.4g} ns with {overshoot:.3g}% on the model")

    # bias state, on the wake and the power-down
    def model_wake(mode, changes):
        trial = dict(values, **changes)
        record = bench.wake(mode, bench.model(trial, f"model_{mode}"), f"{mode}_model")
        wake = unsettled_as_slow(lambda: settling.wake_figures(record)[0]["wake_us"] * 1e-6)
        return wake, unsettled_as_slow(lambda: powerdown_time(*record.require("time", "en", "pad")))

    for mode in MODES:
        name = f"tau_wake_{mode}"
        values[name] = search(lambda tau: model_wake(mode, {name: tau})[0], targets[f"wake_{mode}"], values[name])
        name = f"tau_off_{mode}"
        values[name] = search(lambda tau: model_wake(mode, {name: tau})[1], targets[f"off_{mode}"], values[name])
    for mode in MODES:
        wake, off = model_wake(mode, {})
        log.append(f"# {mode}: wake {targets[f'wake_{mode}'] * 1e6:.4g} us on transistors, {wake * 1e6:.4g} us on the model; "
                   f"power-down {targets[f'off_{mode}'] * 1e9:.4g} ns on transistors, {off * 1e9:.4g} ns on the model")
    return values


def step_deck(includes, name, mode):
    """The step row's own deck, with the model or the transistors in place of its includes."""
    text = STEP_BENCH.read_text()
    for old, new in ((".include cells/daymux.spice\n.include benches/fixture.spice\n", includes + "\n"),
                     ("wrdata step.dat ", f"wrdata {name}.dat "),
                     (".param mode=1\n", f".param mode={mode}\n")):
        if text.count(old) != 1:
            raise MeasureError(f"{STEP_BENCH.name}: expected one {old.strip()!r}")
        text = text.replace(old, new)
    return text


def step_name(mode, tag):
    return f"step_{tag}" if mode == "fast" else f"step_{mode}_{tag}"


def start_transistor_runs(bench):
    """Start every run of the transistors that measure(), main() and compare() make, in their order."""
    transistors = bench.transistors()
    for mode, level in MODES.items():
        bench.run("ac.sp", mode, transistors, ahead=True, mode=level)
        bench.run("dc.sp", mode, transistors, ahead=True, mode=level, top=bench.vdd)
        bench.run("slew.sp", mode, transistors, ahead=True, mode=level)
        bench.wake(mode, transistors, mode, ahead=True)
    for mode in MODES:
        bench.channel(mode, transistors, mode, ahead=True)
    for mode, level in MODES.items():
        bench.step(step_name(mode, "transistor"), transistors, level, ahead=True)
    for label, load in LOADS.items():
        bench.step(f"step_{label}_transistor", bench.transistors(load), MODES["fast"], ahead=True)
    for mode in MODES:
        bench.wake_high(mode, transistors, f"high_{mode}_transistor", ahead=True)


def compare(bench, values, channels, log):
    """Settling of the 0.6 to 1.1 V step in each mode and at two more loads, channel changes, and the wake at 1.5 V."""
    duts = {"transistor": bench.transistors(), "model": bench.model(values)}
    steps, errors, wakes = {}, {}, {}
    for mode, level in MODES.items():
        for tag, dut in duts.items():
            steps[mode, tag], details = settling.step_figures(bench.step(step_name(mode, tag), dut, level))
            log += [f"# {mode} step, {tag} {line[2:]}" for line in details]
        errors[mode] = settle_error(steps[mode, "transistor"], steps[mode, "model"])

    loaded = {}
    for label, load in LOADS.items():
        for tag, dut in (("transistor", bench.transistors(load)), ("model", bench.model(values, f"model_{label}", load))):
            loaded[label, tag], details = settling.step_figures(bench.step(f"step_{label}_{tag}", dut, MODES["fast"]))
            log += [f"# fast step at {label}, {tag} {line[2:]}" for line in details]
        errors[label] = settle_error(loaded[label, "transistor"], loaded[label, "model"])

    changes = {}
    for mode in MODES:
        model = channel_changes(bench.channel(mode, bench.model(values, "model_channel"), f"{mode}_model"))
        changes[mode] = channel_error(channels[mode], model, DELAY_CHANGES)
        for theirs, ours in zip(channels[mode], model):
            log.append(f"# {mode} channel {theirs['old']} to {theirs['new']}: {theirs['settle'] * 1e9:.4g} ns on transistors, "
                       f"{ours['settle'] * 1e9:.4g} ns on the model")
    errors["channel"] = max(error for error, _ in changes.values())

    for mode in MODES:
        for tag, dut in duts.items():
            record = bench.wake_high(mode, dut, f"high_{mode}_{tag}")
            wakes[mode, tag] = settling.wake_figures(record)[0]["wake_us"]

    lines = [format_figure("settle_error_pct", errors["fast"]), format_figure("settle_error_slow_pct", errors["slow"]),
             format_figure("channel_error_pct", errors["channel"])]
    for mode, (error, (old, new)) in changes.items():
        lines += [format_figure(f"channel_error_{mode}_pct", error),
                  format_figure(f"channel_worst_{mode}_from", old), format_figure(f"channel_worst_{mode}_to", new)]
    for label in LOADS:
        lines.append(format_figure(f"load_error_{label}_pct", errors[label]))
        lines += [format_figure(f"{key[:-3]}_{label}_{tag}_ns", loaded[label, tag][key])
                  for tag in duts for key in ("rise_ns", "fall_ns")]
    for mode in MODES:
        prefix = "" if mode == "fast" else "slow_"
        for tag in duts:
            lines += [format_figure(f"{key[:-3]}_{prefix}{tag}_ns", steps[mode, tag][key]) for key in ("rise_ns", "fall_ns")]
    for mode in MODES:
        transistor, model = wakes[mode, "transistor"], wakes[mode, "model"]
        lines += [format_figure(f"wake_high_{mode}_transistor_us", transistor),
                  format_figure(f"wake_high_{mode}_model_us", model),
                  format_figure(f"wake_high_error_{mode}_pct", (model - transistor) / transistor * 100)]
    return errors, lines


def environment():
    names = ("SIGNOFF_CORNER", "SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasureError(f"{', '.join(missing)} not set: run through signoff")
    corner, folder, header, netlist, vdd = (os.environ[name] for name in names)
    if not Path(folder).is_dir():
        raise MeasureError(f"{folder}: no such folder")
    try:
        vdd = float(vdd)
    except ValueError:
        raise MeasureError(f"SIGNOFF_VDD={vdd} is not a number") from None
    return corner, Bench(folder, header, netlist, vdd)


def place(corner, temperature):
    """The corner's name with its temperature moved where --at temp= moved it (ss_3v0_85C at 27 C is ss_3v0_27C)."""
    try:
        token = f"{float(temperature):g}".replace("-", "m")
    except ValueError:
        raise MeasureError(f"SIGNOFF_TEMP={temperature} is not a number") from None
    name, count = re.subn(r"_m?\d+(\.\d+)?C(?=_|$)", f"_{token}C", corner, count=1)
    if not count:
        raise MeasureError(f"{corner}: no temperature in the corner's name")
    return name


def slew_only(bench):
    """The fast-mode slew rates of the transistors, as measure() takes them for the model."""
    step = bench.run("slew.sp", "fast", bench.transistors(), mode=MODES["fast"])
    up, down = slew_rates(*step.require("time", "src", "pad"))
    return [format_figure("slew_up_fast_vus", up / 1e6),
            format_figure("slew_down_fast_vus", down / 1e6),
            format_figure("slew_fast_vus", min(up, down) / 1e6)]


def main(argv):
    parser = argparse.ArgumentParser(description="Fit the Daymux model at the sign-off's corner and compare it with the transistors.")
    parser.add_argument("--slew", action="store_true",
                        help="only the fast-mode slew rate that the fit takes from the transistors")
    args = parser.parse_args(argv)
    corner, bench = environment()
    if args.slew:
        return wrdata.conditions() + slew_only(bench)
    label = place(corner, os.environ.get("SIGNOFF_TEMP", ""))
    bench.compile()
    try:
        return fit_and_compare(bench, label)
    finally:
        AHEAD.stop()


def fit_and_compare(bench, label):
    start_transistor_runs(bench)
    log = wrdata.conditions()
    values = fit(bench, log)
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"the fit left out {', '.join(missing)}")

    # small-signal values of the extracted core, for the split-length equations
    # and the nodal loop from the same operating point, which gives the output's capacitance
    small, loops = {}, []
    for mode, level in MODES.items():
        for quantity, value in smallsignal.run(bench.header, bench.netlist, bench.folder, level).items():
            small[f"{quantity}_{mode}"] = value
        analysis = nodal.run(bench.header, bench.netlist, bench.folder, level)
        loops += nodal.figures(analysis, mode)
        if mode == "fast":
            values["cout"] = output_capacitance(analysis["network"], values["cfit"])

    # SEL-to-gate delay, from the transistors' channel changes
    channels = {mode: channel_changes(bench.channel(mode, bench.transistors(), mode)) for mode in MODES}
    values["tsel"] = fit_delay(bench, values, channels["fast"], log)

    errors, compared = compare(bench, values, channels, log)
    comments = [f"Daymux model parameters fitted at {label}, SI units",
                "gm1 to cc: small-signal values of the core at its operating point, 1.0 V input",
                "agreement: model against transistors, 0.1% settling of the 0.6 to 1.1 V step, percent",
                "channel_error: model against transistors, 0.1% settling of the 0.4 and 1.2 V channel changes, percent"]
    ordered = {name: values[name] for name in MODEL_PARAMETERS}
    agreement = {f"agreement_{mode}_pct": errors[mode] for mode in MODES}
    agreement["channel_error_pct"] = errors["channel"]
    write_params(PARAMS / f"{label}.params", dict(ordered, **values, **small, **agreement), comments)
    shutil.copy(PARAMS / f"{label}.params", bench.folder / f"{label}.params")

    if AHEAD.started:
        raise MeasureError(f"runs started ahead and never used: {', '.join(name for _, name in AHEAD.started)}")

    lines = log + compared
    for mode in MODES:
        for name, (unit, scale) in smallsignal.UNITS.items():
            lines.append(format_figure(f"{name}_{mode}_{unit}", small[f"{name}_{mode}"] * scale))
    return lines + loops + figures(values)


if __name__ == "__main__":
    wrdata.run(main)
