import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import settling  # noqa: E402
import smallsignal  # noqa: E402
import wrdata  # noqa: E402
from params import MODE_PARAMETERS, MODEL_PARAMETERS, model_card, write_params  # noqa: E402
from wrdata import MeasureError, format_figure  # noqa: E402

DECKS = ROOT / "model" / "decks"
STEP_BENCH = ROOT / "benches" / "step.sp"  # the deck of the settling rows, run on both views
SOURCE = ROOT / "model" / "daymux.va"
PARAMS = ROOT / "build" / "model"
MODES = {"fast": 1, "slow": 0}

# fb, the output ahead of rsil, in the transistors and inside the model's instance
TRANSISTOR_FB = "xdut.fb"
MODEL_FB = "n.xdut.nport#fb"

HIGH_LOOP_GAIN = 20  # DC gain and first pole fitted where the loop gain is above this
CROSSING_BAND = (0.3, 10)  # loop gain over which p2 and z1 are fitted
LOG_CEILING = math.log(1e11)  # Hz, a fitted zero or pole here lies outside the band

SLEW_BAND = (0.3, 0.7)  # share of the 0.3 to 1.5 V step over which the slope is read
POWERED_DOWN = 0.02  # V, the specification's powered-down level at the pad
OFFSET_WINDOW = (100e-9, 20e-9)  # before EN falls
PULLDOWN_LEVEL = 0.3  # V on the pad while the pull-down discharges it
WAKE_FALL = {"fast": 2.0e-6, "slow": 3.5e-6}
WAKE_AFTER = 0.3e-6
TIME_TOLERANCE = 0.005  # of the transistors' time, for tau_wake, tau_off and vwind
SEARCH_STEPS = 20
WINDUP_GROWTH = 1.25
WINDUP_STEPS = 30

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


def simulate(folder, name, text):
    """Run one deck with ngspice in folder; a failed run raises."""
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

    def transistors(self):
        paths = (self.header, self.netlist, ROOT / "cells" / "daymux.spice", ROOT / "benches" / "fixture.spice")
        return {"includes": "\n".join(f".include {path}" for path in paths), "fb": TRANSISTOR_FB}

    def model(self, values, name="model"):
        card = self.folder / f"{name}.spice"
        card.write_text(fill("model.spice", osdi=self.osdi, parameters=model_card(values)))
        paths = (self.header, card, ROOT / "benches" / "fixture.spice")
        return {"includes": "\n".join(f".include {path}" for path in paths), "fb": MODEL_FB}

    def compile(self):
        result = subprocess.run(["openvaf", str(SOURCE), "-o", str(self.osdi)], capture_output=True, text=True)
        (self.folder / "openvaf.log").write_text(result.stdout + result.stderr)
        if result.returncode != 0 or not self.osdi.is_file():
            raise MeasureError(f"openvaf failed on {SOURCE.name}, see {self.folder / 'openvaf.log'}")

    def run(self, template, tag, dut, **fields):
        name = f"{Path(template).stem}_{tag}"
        simulate(self.folder, name, fill(template, tag=tag, **dut, **fields))
        return wrdata.read(self.folder / f"{name}.dat")

    def wake(self, mode, dut, tag):
        fall = WAKE_FALL[mode]
        return self.run("wake.sp", tag, dut, mode=MODES[mode], fall=f"{fall:g}", stop=f"{fall + WAKE_AFTER:g}")


# CLOSED-LOOP RESPONSE

def loop_response(frequency, gain, p1, p2, z1):
    s = 2j * np.pi * frequency
    return gain * (1 + s / (2 * np.pi * z1)) / ((1 + s / (2 * np.pi * p1)) * (1 + s / (2 * np.pi * p2)))


def closed_response(frequency, gain, p1, p2, z1):
    loop = loop_response(frequency, gain, p1, p2, z1)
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
    """a0, p1, p2 and z1 of a loop gain a0 (1 + s/z1) / ((1 + s/p1)(1 + s/p2)) from the closed loop.

    The DC gain comes from where the loop gain is high, the rest from the loop gain around its
    unity crossing, which sets the closed-loop poles.
    """
    frequency = np.asarray(frequency, dtype=float)
    closed = np.asarray(closed, dtype=complex)
    if frequency.size < 10 or np.any(np.diff(frequency) <= 0):
        raise MeasureError("closed-loop response needs ten or more increasing frequencies")
    gain, bandwidth = low_frequency_fit(frequency, closed)

    loop = closed / (1 - closed)
    band = (np.abs(loop) <= CROSSING_BAND[1]) & (np.abs(loop) >= CROSSING_BAND[0])
    if np.count_nonzero(band) < 5:
        raise MeasureError(f"fewer than five points with a loop gain from {CROSSING_BAND[0]} to {CROSSING_BAND[1]}")
    f, measured = frequency[band], loop[band]

    # initial second pole from the excess phase where the loop gain crosses unity
    crossing = int(np.argmin(np.abs(np.log(np.abs(measured)))))
    excess = -np.angle(measured[crossing]) - np.pi / 2
    p2 = f[crossing] / math.tan(min(max(excess, 0.05), 1.4))
    guess = np.log([bandwidth, p2, 10 * p2])

    def residual(theta):
        unity, pole, zero = np.exp(np.minimum(theta, LOG_CEILING))
        ratio = np.log(loop_response(f, gain, unity / gain, pole, zero) / measured)
        return np.concatenate([ratio.real, ratio.imag])

    theta = levenberg_marquardt(residual, guess)
    unity, pole, zero = np.exp(np.minimum(theta, LOG_CEILING))
    return {"a0": gain, "p1": unity / gain, "p2": pole, "z1": zero}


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
    """Time constant at which evaluate(tau), rising with tau, meets target, by bisection in log tau."""
    low = high = None
    tau = guess
    for _ in range(SEARCH_STEPS):
        value = evaluate(tau)
        if abs(value - target) <= TIME_TOLERANCE * target:
            return tau
        if value < target:
            low = tau
        else:
            high = tau
        tau = math.sqrt(low * high) if low and high else (tau * 4 if high is None else tau / 4)
    raise MeasureError(f"no time constant meets {target * 1e9:.4g} ns in {SEARCH_STEPS} runs")


def least(evaluate, trials):
    """Refine the least of the trials between its neighbours by golden-section search in log."""
    index = min(range(len(trials)), key=lambda position: trials[position][1])
    low = math.log(trials[max(index - 1, 0)][0])
    high = math.log(trials[min(index + 1, len(trials) - 1)][0])
    best = trials[index]
    ratio = (math.sqrt(5) - 1) / 2
    for _ in range(SEARCH_STEPS // 2):
        first, second = high - ratio * (high - low), low + ratio * (high - low)
        first_trial = (math.exp(first), evaluate(math.exp(first)))
        second_trial = (math.exp(second), evaluate(math.exp(second)))
        best = min(best, first_trial, second_trial, key=lambda trial: trial[1])
        if first_trial[1] < second_trial[1]:
            high = second
        else:
            low = first
    return best


def windup_search(evaluate, target, start):
    """Windup bound at which the model's rising settling time meets target, and that time.

    The settling time first falls as the bound grows from start, where the output cannot slew
    at its full rate, and rises again once the pad overshoots. The crossing is taken on the
    rising side, as the transistors overshoot too; if the least time is above target, the bound
    with the least time is taken.
    """
    trials = [(start, evaluate(start))]
    for _ in range(WINDUP_STEPS):
        value = trials[-1][0] * WINDUP_GROWTH
        trials.append((value, evaluate(value)))
        (low, low_time), (high, high_time) = trials[-2:]
        if high_time <= low_time or high_time < target:
            continue
        if low_time > target:
            return least(evaluate, trials)
        for _ in range(SEARCH_STEPS):
            if min(abs(low_time - target), abs(high_time - target)) <= TIME_TOLERANCE * target:
                break
            middle = math.sqrt(low * high)
            middle_time = evaluate(middle)
            if middle_time <= target:
                low, low_time = middle, middle_time
            else:
                high, high_time = middle, middle_time
        return min(((low, low_time), (high, high_time)), key=lambda trial: abs(trial[1] - target))
    raise MeasureError(f"the model's settling time does not reach {target * 1e9:.4g} ns as the windup bound grows")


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
        for name, value in fit_closed_loop(frequency, fb / source).items():
            values[f"{name}_{mode}"] = value
        if values[f"z1_{mode}"] >= 0.99 * math.exp(LOG_CEILING):
            log.append(f"# {mode}: no zero resolved in the loop gain, z1 left at the fit's ceiling")

        sweep = bench.run("dc.sp", mode, transistors, mode=level, top=bench.vdd)
        values[f"swing_low_{mode}"], values[f"swing_high_{mode}"] = swing(sweep[sweep.scale], sweep["pad"])

        step = bench.run("slew.sp", mode, transistors, mode=level)
        values[f"sr_up_{mode}"], values[f"sr_down_{mode}"] = slew_rates(*step.require("time", "src", "pad"))
        targets[f"rise_{mode}"] = settling.step_figures(step)[0]["rise_ns"] * 1e-9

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

    # starting values of the parameters that the model fits against the transistors
    for mode in MODES:
        values[f"vwind_{mode}"] = 1.5 * values[f"sr_up_{mode}"] / (2 * math.pi * values[f"p2_{mode}"])
        values[f"tau_wake_{mode}"] = targets[f"wake_{mode}"] / 4
        values[f"tau_off_{mode}"] = targets[f"off_{mode}"] / 4

    # windup, on the settling of the large rising step
    for mode, level in MODES.items():
        def model_rise(bound):
            trial = dict(values, **{f"vwind_{mode}": bound})
            table = bench.run("slew.sp", f"{mode}_model", bench.model(trial, f"model_{mode}"), mode=level)
            return unsettled_as_slow(lambda: settling.step_figures(table)[0]["rise_ns"] * 1e-9)

        target = targets[f"rise_{mode}"]
        values[f"vwind_{mode}"], rise = windup_search(model_rise, target, values[f"vwind_{mode}"])
        log.append(f"# {mode}: 0.3 to 1.5 V rise settles in {target * 1e9:.4g} ns on transistors, "
                   f"{rise * 1e9:.4g} ns on the model")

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


def step_deck(includes, tag):
    """The step row's own deck, with the model or the transistors in place of its includes."""
    text = STEP_BENCH.read_text()
    for old, new in ((".include cells/daymux.spice\n.include benches/fixture.spice\n", includes + "\n"),
                     ("wrdata step.dat ", f"wrdata step_{tag}.dat ")):
        if text.count(old) != 1:
            raise MeasureError(f"{STEP_BENCH.name}: expected one {old.strip()!r}")
        text = text.replace(old, new)
    return text


def compare(bench, values, log):
    results = {}
    for tag, dut in (("transistor", bench.transistors()), ("model", bench.model(values))):
        simulate(bench.folder, f"step_{tag}", step_deck(dut["includes"], tag))
        table = wrdata.read(bench.folder / f"step_{tag}.dat")
        results[tag], details = settling.step_figures(table)
        log += [f"# {tag} {line[2:]}" for line in details]
    error = settle_error(results["transistor"], results["model"])
    return error, results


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


def main(argv):
    corner, bench = environment()
    bench.compile()
    log = wrdata.conditions()
    values = fit(bench, log)
    missing = [name for name in MODEL_PARAMETERS if name not in values]
    if missing:
        raise MeasureError(f"the fit left out {', '.join(missing)}")

    # small-signal values of the extracted core, for the split-length equations
    small = {}
    for mode, level in MODES.items():
        for name, value in smallsignal.run(bench.header, bench.netlist, bench.folder, level).items():
            small[f"{name}_{mode}"] = value

    comments = [f"Daymux model parameters fitted at {corner}, SI units",
                "gm1 to cc: small-signal values of the core at its operating point, 1.0 V input"]
    ordered = {name: values[name] for name in MODEL_PARAMETERS}
    write_params(PARAMS / f"{corner}.params", dict(ordered, **values, **small), comments)
    shutil.copy(PARAMS / f"{corner}.params", bench.folder / f"{corner}.params")

    error, results = compare(bench, values, log)
    lines = log + [format_figure("settle_error_pct", error)]
    for tag in ("transistor", "model"):
        lines += [format_figure(f"{key[:-3]}_{tag}_ns", results[tag][key]) for key in ("rise_ns", "fall_ns")]
    for mode in MODES:
        for name, (unit, scale) in smallsignal.UNITS.items():
            lines.append(format_figure(f"{name}_{mode}_{unit}", small[f"{name}_{mode}"] * scale))
    return lines + figures(values)


if __name__ == "__main__":
    wrdata.run(main)
