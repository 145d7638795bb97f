import argparse
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import settling  # noqa: E402
import wrdata  # noqa: E402
from fit import MODES, fill, simulate  # noqa: E402
from params import model_card, read_params  # noqa: E402
from wrdata import MeasureError  # noqa: E402

VDD = 3.3
VCTL = 3.3
LEVELS = (0.3, 0.7, 1.1, 1.5)  # channels 0 to 3 in the random sequence
SEED = 1

# Rows of the sign-off that judge the fit's agreement with the transistors
AGREEMENT_ROWS = {"fast": "model_agreement", "slow": "model_agreement_slow", "channel": "model_channel_change"}
AGREEMENT_TEXT = {"fast": "the 0.6 to 1.1 V step", "slow": "the 0.6 to 1.1 V step in slow mode",
                  "channel": "the 0.4 and 1.2 V channel changes"}

# The specification's figures
TRACKING = 0.02  # V, pad to the selected input when settled
POWERED_DOWN = 0.02  # V
SETTLING_LIMIT = 300e-9  # s, 0.1% settling of a fast-mode step

# Random sequence: one event every SPACING, checked just before the next
EVENTS = 200
SPACING = 10e-6
CONTROL_EDGE = 5e-9
CHECK_BEFORE = 20e-9

# Each channel change made with EN high is checked twice more: halfway through the fitted
# SEL-to-gate delay the pad must still hold the old level, and after CHANGE_CHECK it must hold
# the new one. The fast value is the settling limit of a step, the slow one that limit scaled
# by the modes' 8:1 bias.
CHANGE_CHECK = {1: 300e-9, 0: 2.4e-6}

# Steps between every pair of levels on the grid, each held for the mode's segment
GRID = np.round(np.arange(0.3, 1.5001, 0.1), 3)
SOURCE_EDGE = 1e-9
SEGMENT = {"fast": 1e-6, "slow": 5e-6}
TIME_STEP = {"fast": "1n", "slow": "4n"}


class Sweeps:
    def __init__(self, folder, values, osdi):
        self.folder = Path(folder).resolve()
        self.folder.mkdir(parents=True, exist_ok=True)
        card = self.folder / "model.spice"
        card.write_text(fill("model.spice", osdi=Path(osdi).resolve(), parameters=model_card(values)))
        self.delay = values["tsel"]
        self.includes = "\n".join(f".include {path}" for path in (card, ROOT / "model" / "decks" / "sweep_fixture.spice"))

    def run(self, template, name, **fields):
        simulate(self.folder, name, fill(template, includes=self.includes, vdd=VDD, vctl=VCTL, **fields))


def points(times, values):
    """PWL continuation lines, each change a 5 ns ramp from the level before."""
    pairs = [(0.0, values[0])]
    for time, value in zip(times[1:], values[1:]):
        if value != pairs[-1][1]:
            pairs += [(time, pairs[-1][1]), (time + CONTROL_EDGE, value)]
    return "\n".join(f"+ {time:.9g} {value:.6g}" for time, value in pairs)


def verdict(passed):
    return "pass" if passed else "FAIL"


# AGREEMENT

def agreement(values, params):
    """The fit's agreement with the transistors in each mode, as the parameter file records it.

    The sign-off judges these figures in its rows; the sweeps only print them beside their own
    records, so that a log says which model it ran.
    """
    summary = []
    for key, row in AGREEMENT_ROWS.items():
        name = "channel_error_pct" if key == "channel" else f"agreement_{key}_pct"
        if name not in values:
            raise MeasureError(f"{params}: no {name}; run make model again")
        summary.append(f"agreement {key}: model {values[name]:.3g}% from the transistors on {AGREEMENT_TEXT[key]} "
                       f"(judged by the row {row})")
    return summary


# DC TRANSFER

def dc_transfer(sweeps):
    rows = ["mode,input_v,pad_v,error_mv,result"]
    summary = []
    for mode, level in MODES.items():
        sweeps.run("sweep_dc.sp", f"dc_{mode}", mode=level, tag=mode)
        table = wrdata.read(sweeps.folder / f"dc_{mode}.dat")
        source, pad = table[table.scale], table["pad"]
        if source.size != 1201:
            raise MeasureError(f"dc_{mode}.dat holds {source.size} points, not 1201")
        error = pad - source
        failed = 0
        for value, output, difference in zip(source, pad, error):
            passed = abs(difference) <= TRACKING
            failed += not passed
            rows.append(f"{mode},{value:.4f},{output:.6f},{difference * 1e3:.3f},{verdict(passed)}")
        worst = int(np.argmax(np.abs(error)))
        summary.append(f"dc {mode}: {source.size - failed} of {source.size} points within {TRACKING * 1e3:g} mV, "
                       f"worst {error[worst] * 1e3:+.2f} mV at {source[worst]:.3f} V")
    (sweeps.folder / "dc.csv").write_text("\n".join(rows) + "\n")
    return summary, sum(row.endswith("FAIL") for row in rows)


# RANDOM SEQUENCE

def random_sequence(seed=SEED, count=EVENTS):
    """Channel changes and EN and MODE toggles in random order, favouring those not yet made.

    Returns the events and, for each, the state after it as (channel, en, mode).
    """
    generator = np.random.default_rng(seed)
    channel, enable, mode = 0, 1, 1
    done = set()
    events, states = [], []
    for _ in range(count):
        choices = [("channel", other) for other in range(4) if other != channel] + [("en", 1 - enable), ("mode", 1 - mode)]
        keys = [(kind, channel, target, mode, enable) for kind, target in choices]
        weights = np.array([1.0 if key in done else 4.0 for key in keys])
        pick = generator.choice(len(choices), p=weights / weights.sum())
        done.add(keys[pick])
        kind, target = choices[pick]
        if kind == "channel":
            channel = target
        elif kind == "en":
            enable = target
        else:
            mode = target
        events.append(choices[pick])
        states.append((channel, enable, mode))
    return events, states


def coverage(events, states):
    """Channel changes made with EN high in each mode, and EN and MODE toggles, as sets."""
    changes, toggles = set(), set()
    previous = (0, 1, 1)
    for (kind, _), state in zip(events, states):
        if kind == "channel" and state[1]:
            changes.add((previous[0], state[0], state[2]))
        elif kind != "channel":
            toggles.add((kind, state[1] if kind == "en" else state[2]))
        previous = state
    return changes, toggles


def change_checks(time, pad, times, events, states, delay):
    """Per channel change made with EN high, the pad halfway through the delay and CHANGE_CHECK after.

    Returns CSV rows and the failure count. The settling time runs from the SEL edge's
    mid-crossing to the last exit of a band of 0.1% of the change, before the next event.
    """
    rows = ["index,time_us,from,to,mode,hold_v,old_v,check_v,new_v,settle_ns,result"]
    failed = 0
    previous = (0, 1, 1)
    for index, ((kind, _), state) in enumerate(zip(events, states), start=1):
        before, previous = previous, state
        if kind != "channel" or not state[1]:
            continue
        old, new, mode = LEVELS[before[0]], LEVELS[state[0]], state[2]
        reference = times[index] + CONTROL_EDGE / 2
        hold = wrdata.sample(time, pad, reference + delay / 2)
        check = wrdata.sample(time, pad, reference + CHANGE_CHECK[mode])
        try:
            settle = settling.settling_time(time, pad, reference, times[index] + SPACING - CHECK_BEFORE,
                                            settling.STEP_BAND * abs(new - old))
        except MeasureError:
            settle = float("inf")                                # never settled before the next event
        passed = abs(hold - old) <= TRACKING and abs(check - new) <= TRACKING and settle < SPACING
        failed += not passed
        rows.append(f"{index},{reference * 1e6:.4f},{before[0]},{state[0]},{'fast' if mode else 'slow'},"
                    f"{hold:.6f},{old:.3f},{check:.6f},{new:.3f},{settle * 1e9:.2f},{verdict(passed)}")
    return rows, failed


def random_run(sweeps):
    events, states = random_sequence()
    times = [0.0] + [SPACING * (index + 1) for index in range(len(events))]
    full = [(0, 1, 1)] + states
    channels = [state[0] for state in full]
    sweeps.run(
        "sweep_random.sp", "random",
        sel0_points=points(times, [VCTL * (channel & 1) for channel in channels]),
        sel1_points=points(times, [VCTL * (channel >> 1) for channel in channels]),
        en_points=points(times, [VCTL * state[1] for state in full]),
        mode_points=points(times, [VCTL * state[2] for state in full]),
        stop=f"{times[-1] + SPACING:.9g}",
    )
    time, pad = wrdata.read(sweeps.folder / "random.dat").require("time", "pad")

    rows = ["index,time_us,event,channel,en,mode,expected_v,pad_v,error_mv,result"]
    failed = 0
    for index, ((kind, target), (channel, enable, mode)) in enumerate(zip([("start", 0)] + events, full)):
        moment = times[index] + SPACING - CHECK_BEFORE
        level = wrdata.sample(time, pad, moment)
        expected = LEVELS[channel] if enable else 0.0
        passed = abs(level - expected) <= TRACKING if enable else level < POWERED_DOWN
        failed += not passed
        rows.append(f"{index},{moment * 1e6:.3f},{kind} {target},{channel},{enable},{mode},{expected:.3f},"
                    f"{level:.6f},{(level - expected) * 1e3:.3f},{verdict(passed)}")
    (sweeps.folder / "random.csv").write_text("\n".join(rows) + "\n")

    change_rows, change_failed = change_checks(time, pad, times, events, states, sweeps.delay)
    (sweeps.folder / "changes.csv").write_text("\n".join(change_rows) + "\n")
    settles = {mode: [float(row.split(",")[9]) for row in change_rows[1:] if row.split(",")[4] == mode]
               for mode in ("fast", "slow")}

    changes, toggles = coverage(events, states)
    missing = 24 - len(changes) + 4 - len(toggles)
    summary = [f"random: {len(rows) - 1 - failed} of {len(rows) - 1} checkpoints met over {times[-1] * 1e3 + SPACING * 1e3:.2f} ms, "
               f"{len(changes)} of 24 channel changes and {len(toggles)} of 4 toggles made (seed {SEED})",
               f"channel changes: {len(change_rows) - 1 - change_failed} of {len(change_rows) - 1} within "
               f"{TRACKING * 1e3:g} mV of the old level {sweeps.delay * 0.5e9:.3g} ns after SEL and of the new one "
               f"{CHANGE_CHECK[1] * 1e9:g} ns (fast) or {CHANGE_CHECK[0] * 1e6:g} us (slow) after it, 0.1% settling "
               + " and ".join(f"{min(values):.1f} to {max(values):.1f} ns {mode}" for mode, values in settles.items() if values)]
    return summary, failed + missing + change_failed


# STEPS

def step_order(levels, seed=SEED):
    """Levels visiting every ordered pair once, in a random Eulerian circuit of the complete graph."""
    generator = np.random.default_rng(seed)
    unused = {level: [other for other in levels if other != level] for level in levels}
    for targets in unused.values():
        generator.shuffle(targets)
    stack, circuit = [levels[0]], []
    while stack:
        here = stack[-1]
        if unused[here]:
            stack.append(unused[here].pop())
        else:
            circuit.append(stack.pop())
    return circuit[::-1]


def steps_run(sweeps):
    order = [float(level) for level in step_order(list(GRID))]
    rows = ["mode,from_v,to_v,settle_ns,final_error_mv,result"]
    summary = []
    failed = 0
    for mode, level in MODES.items():
        segment = SEGMENT[mode]
        times = [index * segment for index in range(len(order))]
        pairs = [(0.0, order[0])]
        for time, value in zip(times[1:], order[1:]):
            pairs += [(time, pairs[-1][1]), (time + SOURCE_EDGE, value)]
        source_points = "\n".join(f"+ {time:.9g} {value:.6g}" for time, value in pairs)
        sweeps.run("sweep_steps.sp", f"steps_{mode}", mode=level, tag=mode, src_points=source_points,
                   tstep=TIME_STEP[mode], stop=f"{times[-1] + segment:.9g}")
        time, source, pad = wrdata.read(sweeps.folder / f"steps_{mode}.dat").require("time", "src", "pad")

        worst = 0.0
        mode_failed = 0
        for index in range(1, len(order)):
            before, after = order[index - 1], order[index]
            reference = times[index] + SOURCE_EDGE / 2
            end = times[index] + segment - CHECK_BEFORE
            try:
                settle = settling.settling_time(time, pad, reference, end, settling.STEP_BAND * abs(after - before))
            except MeasureError:
                settle = float("inf")                            # never settled in its segment
            final = wrdata.sample(time, pad, end) - after
            passed = abs(final) <= TRACKING and settle < segment and (mode != "fast" or settle <= SETTLING_LIMIT)
            mode_failed += not passed
            worst = max(worst, settle)
            rows.append(f"{mode},{before:.1f},{after:.1f},{settle * 1e9:.2f},{final * 1e3:.3f},{verdict(passed)}")
        failed += mode_failed
        limit = f", limit {SETTLING_LIMIT * 1e9:g} ns" if mode == "fast" else ", no settling limit in slow mode"
        summary.append(f"steps {mode}: {len(order) - 1 - mode_failed} of {len(order) - 1} steps met, "
                       f"slowest 0.1% settling {worst * 1e9:.1f} ns{limit}")
    (sweeps.folder / "steps.csv").write_text("\n".join(rows) + "\n")
    return summary, failed


def main():
    parser = argparse.ArgumentParser(description="long sweeps of the Daymux model alone")
    parser.add_argument("--params", required=True)
    parser.add_argument("--osdi", required=True)
    parser.add_argument("--out", required=True)
    args = parser.parse_args()
    try:
        if not Path(args.params).is_file():
            raise MeasureError(f"{args.params}: not found; run make model at that corner first")
        if not Path(args.osdi).is_file():
            raise MeasureError(f"{args.osdi}: not found; run make build/model/daymux.osdi")
        values = read_params(args.params)
        sweeps = Sweeps(args.out, values, args.osdi)
        summary, failed = agreement(values, args.params), 0
        print("\n".join(summary), flush=True)
        for sweep in (dc_transfer, random_run, steps_run):
            lines, misses = sweep(sweeps)
            print("\n".join(lines), flush=True)
            summary += lines
            failed += misses
    except MeasureError as error:
        print(f"sweeps.py: {error}", file=sys.stderr)
        return 1
    closing = [f"parameters: {args.params}", f"results: {sweeps.folder}/dc.csv, random.csv, changes.csv, steps.csv",
               f"{failed} failed" if failed else "every result passed"]
    (sweeps.folder / "summary.txt").write_text("\n".join(summary + closing) + "\n")
    print("\n".join(closing))
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
