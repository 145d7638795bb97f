import numpy as np

import wrdata
from wrdata import MeasureError

CHANNELS = 4
CONTROLS = ("sel0", "sel1", "en", "mode")
LOGIC_HIGH = 3.3  # volts, the control pins' high level; --vctl sets another port's
LOGIC_THRESHOLD = LOGIC_HIGH / 2
SOURCE_STEP = 1e-3  # volts
SETTLE = 10e-9  # checkpoint ahead of the next event, seconds
LIMIT = 20e-3  # volts
SOURCE_RESISTANCE = 1e3  # ohms, between each source and its input

SOURCES = tuple(f"src{channel}" for channel in range(CHANNELS))
INPUTS = tuple(f"in{channel}" for channel in range(CHANNELS))
GATES = tuple(f"s{channel}" for channel in range(CHANNELS))
GATES_BAR = tuple(f"s{channel}b" for channel in range(CHANNELS))
COLUMNS = ("time", "pad") + SOURCES + INPUTS + CONTROLS + ("vdd",) + GATES + GATES_BAR + ("park",)


def source_steps(time, signal):
    """Times at which the signal first moves more than SOURCE_STEP from its segment's value."""
    events = []
    value = signal[0]
    moving = False
    for index in range(1, len(signal)):
        if abs(signal[index] - value) > SOURCE_STEP:
            if not moving:
                previous = abs(signal[index - 1] - value)
                change = abs(signal[index] - value) - previous
                fraction = (SOURCE_STEP - previous) / change if change > 0 else 0.0
                events.append(time[index - 1] + fraction * (time[index] - time[index - 1]))
            moving = True
            value = signal[index]
        else:
            moving = False
    return events


def named_events(table):
    """Sorted (time, name) of every control edge and source step."""
    time = table["time"]
    result = []
    for name in CONTROLS:
        result += [(position, name) for position, _ in wrdata.crossings(time, table[name], LOGIC_THRESHOLD)]
    for name in SOURCES:
        result += [(position, name) for position in source_steps(time, table[name])]
    return sorted(result)


def events(table):
    return [moment for moment, _ in named_events(table)]


def checkpoint_times(time, event_times):
    """End of every segment, SETTLE ahead of the next event, and the end of the record.

    A segment shorter than SETTLE has no checkpoint of its own, because the
    time SETTLE ahead of its end lies in the segment before it.
    """
    result = []
    start = float(time[0])
    for event in event_times:
        if event - SETTLE > start:
            result.append(event - SETTLE)
        start = event
    result.append(float(time[-1]))
    return result


def selected_channel(sel0, sel1):
    return (np.asarray(sel1) > LOGIC_THRESHOLD).astype(int) * 2 + (np.asarray(sel0) > LOGIC_THRESHOLD).astype(int)


def evaluate_checkpoints(table, times):
    time = table["time"]
    values = {name: np.interp(times, time, table[name]) for name in ("pad", "en", "sel0", "sel1") + SOURCES}
    channels = selected_channel(values["sel0"], values["sel1"])
    results = []
    for index, moment in enumerate(times):
        pad = values["pad"][index]
        if values["en"][index] > LOGIC_THRESHOLD:
            channel = int(channels[index])
            source = values[SOURCES[channel]][index]
            error = abs(pad - source)
            state = f"channel {channel}, src{channel} {source:.4f} V"
        else:
            error = max(pad, 0.0)
            state = "powered down"
        results.append((moment, error, error > LIMIT, f"{state}, pad {pad:.4f} V"))
    return results


def conducting(table):
    """Per point, the names of the gates and park that conduct."""
    half = table["vdd"] / 2
    states = []
    for channel in range(CHANNELS):
        states.append((f"s{channel}", (table[GATES[channel]] > half) | (table[GATES_BAR[channel]] < half)))
    states.append(("park", table["park"] > half))
    return states


def overlaps(table):
    time = table["time"]
    states = conducting(table)
    count = sum(state.astype(int) for _, state in states)
    overlapping = count >= 2
    starts = np.flatnonzero(overlapping & ~np.concatenate(([False], overlapping[:-1])))
    result = []
    for start in starts:
        stop = start
        while stop + 1 < len(overlapping) and overlapping[stop + 1]:
            stop += 1
        names = sorted({name for name, state in states if np.any(state[start:stop + 1])})
        result.append((float(time[start]), float(time[stop]), names))
    return result


# CHANNEL CHANGES

def channel_changes(table):
    """Windows from each SEL change made while EN is high to the next event.

    Events closer than SETTLE belong to one change, so that sel0 and sel1
    moving together count once. Each window carries the times at which the
    pad is taken as settled before and after the change.
    """
    time = table["time"]
    groups = []
    for moment, name in named_events(table):
        if groups and moment - groups[-1][-1][0] < SETTLE:
            groups[-1].append((moment, name))
        else:
            groups.append([(moment, name)])

    result = []
    for index, group in enumerate(groups):
        start = group[0][0]
        if not any(name in ("sel0", "sel1") for _, name in group):
            continue
        if wrdata.sample(time, table["en"], start) <= LOGIC_THRESHOLD:
            continue
        if index + 1 < len(groups):
            stop = groups[index + 1][0][0]
            settled = max(stop - SETTLE, start)
        else:
            stop = settled = float(time[-1])
        result.append((start, stop, start - SETTLE, settled))
    return result


def change_windows(table):
    """Each channel change with the mask of its samples; a record without one, or too sparse, fails."""
    time = table["time"]
    changes = channel_changes(table)
    if not changes:
        raise MeasureError(f"{table.path.name}: no SEL change while EN is high")
    result = []
    for start, stop, before, after in changes:
        window = (time >= start) & (time <= stop)
        if np.count_nonzero(window) < 2:
            raise MeasureError(f"{table.path.name}: too few points between {start * 1e6:.4f} and {stop * 1e6:.4f} us")
        result.append((start, before, after, window))
    return result


def change_channels(table, before, after):
    """The channels selected at the settled times before and after a change."""
    time = table["time"]
    channels = selected_channel(
        [wrdata.sample(time, table["sel0"], moment) for moment in (before, after)],
        [wrdata.sample(time, table["sel1"], moment) for moment in (before, after)],
    )
    return int(channels[0]), int(channels[1])


def kicks(table):
    """Per channel change, the worst input kick and the pad's excursion.

    An input's kick is its largest departure from its own source. The pad's
    excursion is how far it leaves the span between its settled values before
    and after the change, so the move to the new channel's level is no kick.
    """
    time = table["time"]
    result = []
    for start, before, after, window in change_windows(table):
        worst_input = None
        for channel in range(CHANNELS):
            departure = table[INPUTS[channel]][window] - table[SOURCES[channel]][window]
            peak = int(np.argmax(np.abs(departure)))
            if worst_input is None or abs(departure[peak]) > abs(worst_input[1]):
                worst_input = (channel, float(departure[peak]), float(time[window][peak]))

        pad = table["pad"][window]
        settled = (wrdata.sample(time, table["pad"], before), wrdata.sample(time, table["pad"], after))
        low, high = min(settled), max(settled)
        below = low - float(np.min(pad))
        above = float(np.max(pad)) - high
        if below >= above:
            pad_kick = (max(below, 0.0), "below", low)
        else:
            pad_kick = (max(above, 0.0), "above", high)

        old, new = change_channels(table, before, after)
        result.append((start, old, new, worst_input, pad_kick))
    return result


def charges(table):
    """Per channel change, the input whose source moved the most charge, and that charge.

    The charge is the integral of the current from the source through the
    source resistance over the change, negative where the mux pushed charge
    into the input and out through its source.
    """
    time = table["time"]
    result = []
    for _, _, _, window in change_windows(table):
        worst = None
        for channel in range(CHANNELS):
            current = (table[SOURCES[channel]][window] - table[INPUTS[channel]][window]) / SOURCE_RESISTANCE
            moved = float(np.sum(np.diff(time[window]) * (current[1:] + current[:-1]) / 2))
            if worst is None or abs(moved) > abs(worst[1]):
                worst = (channel, moved)
        result.append(worst)
    return result


def pad_sides(table):
    """Per channel change, how far the pad goes below and above the span of its settled levels.

    On a rising change the side below holds the kick and the side above the
    buffer's overshoot of the new level, and the other way round on a falling one.
    """
    time = table["time"]
    result = []
    for _, before, after, window in change_windows(table):
        pad = table["pad"][window]
        settled = (wrdata.sample(time, table["pad"], before), wrdata.sample(time, table["pad"], after))
        result.append((max(min(settled) - float(np.min(pad)), 0.0), max(float(np.max(pad)) - max(settled), 0.0)))
    return result


def strays(table):
    """Per channel change, how long channels other than the old and the new one conduct, and
    the largest departure of their inputs from their sources.

    Park counts as a channel of its own. The window starts SETTLE ahead of
    the first pin crossing, since the decoder may see a pin before it
    reaches LOGIC_THRESHOLD. Times are summed over the stray channels.
    """
    time = table["time"]
    states = conducting(table)
    result = []
    for start, before, after, window in change_windows(table):
        window = window | ((time >= before) & (time <= start))
        old, new = change_channels(table, before, after)
        joined = {f"s{old}", f"s{new}"}
        span = time[window]
        conducted = 0.0
        for name, state in states:
            if name in joined:
                continue
            level = state[window].astype(float)
            conducted += float(np.sum(np.diff(span) * (level[1:] + level[:-1]) / 2))
        kick = 0.0
        for channel in range(CHANNELS):
            if channel in (old, new):
                continue
            departure = np.abs(table[INPUTS[channel]][window] - table[SOURCES[channel]][window])
            kick = max(kick, float(np.max(departure)))
        result.append((conducted, kick))
    return result


def figures(table):
    table.require(*COLUMNS)
    points = evaluate_checkpoints(table, checkpoint_times(table["time"], events(table)))
    missed = [point for point in points if point[2]]
    found = overlaps(table)
    changes = kicks(table)
    moved = charges(table)
    sides = pad_sides(table)
    stray = strays(table)

    details = [f"# missed at {moment * 1e6:.4f} us: {text}" for moment, _, _, text in missed]
    details += [
        f"# overlap from {start * 1e6:.4f} to {stop * 1e6:.4f} us: {', '.join(names)}"
        for start, stop, names in found
    ]
    for change, (charged, charge), (conducted, kick) in zip(changes, moved, stray):
        start, old, new, (channel, departure, moment), (excursion, side, level) = change
        details.append(
            f"# channel {old} to {new} at {start * 1e6:.4f} us: in{channel} {departure * 1e3:+.2f} mV"
            f" at {moment * 1e6:.4f} us, in{charged} {charge * 1e12:+.4f} pC,"
            f" pad {excursion * 1e3:.2f} mV {side} {level:.4f} V,"
            f" stray {conducted * 1e9:.2f} ns {kick * 1e3:.2f} mV"
        )
    result = {
        "errors": len(missed) + len(found),
        "checkpoints": len(points),
        "missed": len(missed),
        "overlaps": len(found),
        "worst_error_mv": max(error for _, error, _, _ in points) * 1e3,
        "kick_in_mv": max(abs(departure) for _, _, _, (_, departure, _), _ in changes) * 1e3,
        "kick_charge_pc": max(abs(charge) for _, charge in moved) * 1e12,
        "kick_pad_mv": max(excursion for _, _, _, _, (excursion, _, _) in changes) * 1e3,
        "kick_pad_below_mv": max(below for below, _ in sides) * 1e3,
        "kick_pad_above_mv": max(above for _, above in sides) * 1e3,
        "stray_conduct_ns": max(conducted for conducted, _ in stray) * 1e9,
        "stray_kick_mv": max(kick for _, kick in stray) * 1e3,
    }
    return result, details


def plot(table, path):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    time = table["time"] * 1e6
    channels = selected_channel(table["sel0"], table["sel1"])
    sources = np.stack([table[name] for name in SOURCES])
    selected = sources[channels, np.arange(len(time))]

    figure, axes = plt.subplots(figsize=(8, 4), dpi=100)
    axes.plot(time, table["en"], label="en", color="0.7", linewidth=1)
    axes.plot(time, selected, label="selected source", linewidth=1)
    axes.plot(time, table["pad"], label="pad", linewidth=1)
    axes.set_xlabel("time (us)")
    axes.set_ylabel("voltage (V)")
    axes.legend(loc="upper right", fontsize="small")
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv):
    parser = wrdata.parser("Checkpoints, gate overlaps and channel-change kicks of the whole port in transient.")
    parser.add_argument("--plot", metavar="PNG", help="write pad, selected source and en against time")
    parser.add_argument("--vctl", type=float, default=LOGIC_HIGH,
                        help="high level of the control pins in volts; a pin counts as high above half of it")
    args = parser.parse_args(argv)
    if not args.vctl > 0:
        raise MeasureError(f"--vctl {args.vctl} is not a positive voltage")
    global LOGIC_THRESHOLD
    LOGIC_THRESHOLD = args.vctl / 2
    table = wrdata.read(wrdata.run_folder(args) / "port.dat")
    result, details = figures(table)
    if args.plot:
        plot(table, args.plot)
    return wrdata.conditions() + details + [wrdata.format_figure(name, value) for name, value in result.items()]


if __name__ == "__main__":
    wrdata.run(main)
