import numpy as np

import wrdata
from wrdata import MeasureError

STEP_BAND = 1e-3  # of the step height
WAKE_BAND = 1e-3  # volts
PLATEAU = 0.01  # of the step height, marks where the next edge begins

# The pad must then stay in the band for this share of the segment, so a
# record that ends before the pad has settled is refused rather than measured.
HOLD = 0.1


class Edge:
    def __init__(self, reference, before, after, end):
        self.reference = reference
        self.before = before
        self.after = after
        self.end = end

    @property
    def rising(self):
        return self.after > self.before

    @property
    def height(self):
        return abs(self.after - self.before)


def edges(time, signal, name="input"):
    low, high = float(np.min(signal)), float(np.max(signal))
    if high - low < 1e-6:
        raise MeasureError(f"no edge found on {name}")
    rough = [position for position, _ in wrdata.crossings(time, signal, (low + high) / 2)]
    if not rough:
        raise MeasureError(f"no edge found on {name}")

    result = []
    for index, crossing in enumerate(rough):
        previous = rough[index - 1] if index > 0 else time[0]
        following = rough[index + 1] if index + 1 < len(rough) else time[-1]
        left = (previous + crossing) / 2
        right = (crossing + following) / 2
        before = wrdata.sample(time, signal, left)
        after = wrdata.sample(time, signal, right)

        # reference at the crossing of the edge's own mid level
        inside = (time >= left) & (time <= right)
        candidates = [
            position
            for position, direction in wrdata.crossings(time[inside], signal[inside], (before + after) / 2)
            if direction == (1 if after > before else -1)
        ]
        if not candidates:
            raise MeasureError(f"{name} edge near {crossing * 1e9:.3f} ns has no mid-level crossing")
        reference = candidates[0]

        # segment end just before the next edge begins
        if index + 1 < len(rough):
            tolerance = PLATEAU * abs(after - before)
            plateau = np.flatnonzero((time >= reference) & (time <= following) & (np.abs(signal - after) <= tolerance))
            if plateau.size == 0:
                raise MeasureError(f"{name} never settles after the edge near {crossing * 1e9:.3f} ns")
            end = float(time[plateau[-1]])
        else:
            end = float(time[-1])
        result.append(Edge(reference, before, after, end))
    return result


def settling_time(time, pad, reference, end, band):
    """Time from reference to the last exit of the band around the pad's value at end."""
    final = wrdata.sample(time, pad, end)
    window = np.flatnonzero((time >= reference) & (time <= end))
    if window.size < 2:
        raise MeasureError(f"segment at {reference * 1e9:.3f} ns holds too few points")
    deviation = pad[window] - final
    outside = np.flatnonzero(np.abs(deviation) > band)
    if outside.size == 0:
        return 0.0

    last = outside[-1]
    if last == window.size - 1:
        raise MeasureError(f"pad never enters the band after the edge at {reference * 1e9:.3f} ns")
    index = window[last]
    level = final + band * np.sign(deviation[last])
    t0, t1 = time[index], time[index + 1]
    p0, p1 = pad[index], pad[index + 1]
    exit_time = t0 if p1 == p0 else t0 + (level - p0) * (t1 - t0) / (p1 - p0)

    if end - exit_time < HOLD * (end - reference):
        raise MeasureError(f"pad has not settled before the segment ends after the edge at {reference * 1e9:.3f} ns")
    return float(exit_time - reference)


def overshoot(time, pad, edge):
    """Largest excursion of the pad past its value at the segment end, in percent of the edge's height."""
    final = wrdata.sample(time, pad, edge.end)
    window = (time >= edge.reference) & (time <= edge.end)
    beyond = (pad[window] - final) * (1 if edge.rising else -1)
    return max(0.0, float(np.max(beyond))) / edge.height * 100


def step_figures(table):
    time, source, pad = table.require("time", "src", "pad")
    worst = {True: None, False: None}
    peak = 0.0
    details = []
    for edge in edges(time, source, "src"):
        settle = settling_time(time, pad, edge.reference, edge.end, STEP_BAND * edge.height)
        excursion = overshoot(time, pad, edge)
        direction = "rise" if edge.rising else "fall"
        details.append(f"# {direction} at {edge.reference * 1e9:.3f} ns: {settle * 1e9:.4g} ns, overshoot {excursion:.3g}%")
        if worst[edge.rising] is None or settle > worst[edge.rising]:
            worst[edge.rising] = settle
        peak = max(peak, excursion)
    if worst[True] is None:
        raise MeasureError("no rising edge found on src")
    if worst[False] is None:
        raise MeasureError("no falling edge found on src")
    return {"rise_ns": worst[True] * 1e9, "fall_ns": worst[False] * 1e9, "overshoot_pct": peak}, details


def wake_figures(table):
    time, enable, pad = table.require("time", "en", "pad")
    worst = None
    details = []
    for edge in edges(time, enable, "en"):
        if not edge.rising:
            continue
        settle = settling_time(time, pad, edge.reference, edge.end, WAKE_BAND)
        details.append(f"# en rises at {edge.reference * 1e6:.4f} us: {settle * 1e6:.4g} us")
        worst = settle if worst is None else max(worst, settle)
    if worst is None:
        raise MeasureError("no rising edge found on en")
    return {"wake_us": worst * 1e6}, details


def main(argv):
    parser = wrdata.parser("Settling time of the pad after an input step or after EN rises.")
    parser.add_argument("mode", choices=["step", "wake"])
    args = parser.parse_args(argv)
    folder = wrdata.run_folder(args)
    if args.mode == "step":
        figures, details = step_figures(wrdata.read(folder / "step.dat"))
    else:
        figures, details = wake_figures(wrdata.read(folder / "wake.dat"))
    return wrdata.conditions() + details + [wrdata.format_figure(name, value) for name, value in figures.items()]


if __name__ == "__main__":
    wrdata.run(main)
