import numpy as np

import polezero
import wrdata
from wrdata import MeasureError

SHELF_DB = -6.0


def loop_gain(voltage_run, current_run):
    """Loop gain T from the two runs of the probe at the cut.

    With vac=1 the probe forces v(fb) - v(inn) = 1, and with iac=1 it injects
    1 A into inn. Middlebrook's double injection at one point then reduces to
    T = (vinn_v - iprobe_i) / (1 - vinn_v + iprobe_i), positive at low
    frequency for negative feedback.
    """
    frequency, vinn_v, _ = voltage_run.require("frequency", "vinn", "iprobe")
    frequency_i, _, iprobe_i = current_run.require("frequency", "vinn", "iprobe")
    for table, vector in ((voltage_run, vinn_v), (current_run, iprobe_i)):
        if not np.iscomplexobj(vector):
            raise MeasureError(f"{table.path.name}: vinn and iprobe must be complex")
    if frequency.shape != frequency_i.shape or not np.allclose(frequency, frequency_i, rtol=1e-6, atol=0):
        raise MeasureError(f"{voltage_run.path.name} and {current_run.path.name} differ in frequency")
    denominator = 1 - vinn_v + iprobe_i
    if np.any(denominator == 0):
        raise MeasureError(f"{voltage_run.path.name}: loop gain is infinite at some frequency")
    return frequency, (vinn_v - iprobe_i) / denominator


class Margins:
    def __init__(self, phase, phase_at, gain, gain_at, shelf, shelf_at, unity, dc_gain):
        self.phase = phase  # degrees, worst 0 dB crossing
        self.phase_at = phase_at
        self.gain = gain  # dB, worst -180 degree crossing
        self.gain_at = gain_at
        self.shelf = shelf  # degrees, worst where |T| is above SHELF_DB
        self.shelf_at = shelf_at
        self.unity = unity  # Hz, first 0 dB crossing
        self.dc_gain = dc_gain  # dB, first point

    def detail(self):
        return (
            f"pm_deg = {self.phase:.4g} at {self.phase_at / 1e6:.4g} MHz, "
            f"gm_db = {self.gain:.4g} at {self.gain_at / 1e6:.4g} MHz, "
            f"shelf_pm_deg = {self.shelf:.4g} at {self.shelf_at / 1e6:.4g} MHz, "
            f"ugf_mhz = {self.unity / 1e6:.6g}, dc_gain_db = {self.dc_gain:.4g}"
        )


def phase_crossings(x, phase):
    """Interpolated x where the phase passes an odd multiple of 180 degrees."""
    shifted = phase + 180
    result = []
    for index in range(len(x) - 1):
        y0, y1 = shifted[index], shifted[index + 1]
        for turn in range(int(np.ceil(min(y0, y1) / 360)), int(np.floor(max(y0, y1) / 360)) + 1):
            level = 360 * turn
            if y1 == y0:
                result.append(x[index])
            else:
                result.append(x[index] + (level - y0) * (x[index + 1] - x[index]) / (y1 - y0))
    return result


def margins(frequency, gain):
    if frequency[0] <= 0:
        raise MeasureError(f"sweep starts at {frequency[0]:g} Hz")
    magnitude = np.abs(gain)
    if np.any(magnitude == 0):
        raise MeasureError("loop gain is zero at some frequency")
    x = np.log10(frequency)
    gain_db = 20 * np.log10(magnitude)
    phase = np.degrees(np.unwrap(np.angle(gain)))

    # unity-gain crossings, both directions
    if gain_db[0] <= 0:
        raise MeasureError("the unity-gain crossing lies below the sweep")
    if gain_db[-1] > 0:
        raise MeasureError("the loop gain ends above 0 dB, so a unity-gain crossing lies above the sweep")
    unity = [position for position, _ in wrdata.crossings(x, gain_db, 0.0)]
    unity_margins = [180 + np.interp(position, x, phase) for position in unity]
    worst = int(np.argmin(unity_margins))

    # gain margin at every -180 degree crossing
    turns = phase_crossings(x, phase)
    if not turns:
        raise MeasureError("the phase never reaches -180 degrees in the sweep, so the gain margin is undecided")
    turn_margins = [-np.interp(position, x, gain_db) for position in turns]
    worst_turn = int(np.argmin(turn_margins))

    # least margin while the gain is above the shelf level
    if gain_db[-1] >= SHELF_DB:
        raise MeasureError(f"the loop gain ends above {SHELF_DB:g} dB, so the shelf reaches past the sweep")
    edges = [position for position, _ in wrdata.crossings(x, gain_db, SHELF_DB)]
    inside = gain_db >= SHELF_DB
    candidates = list(x[inside]) + edges
    shelf_margins = list(180 + phase[inside]) + [180 + np.interp(position, x, phase) for position in edges]
    worst_shelf = int(np.argmin(shelf_margins))

    return Margins(
        phase=float(unity_margins[worst]),
        phase_at=float(10 ** unity[worst]),
        gain=float(turn_margins[worst_turn]),
        gain_at=float(10 ** turns[worst_turn]),
        shelf=float(shelf_margins[worst_shelf]),
        shelf_at=float(10 ** candidates[worst_shelf]),
        unity=float(10 ** unity[0]),
        dc_gain=float(gain_db[0]),
    )


def figures(folder):
    voltage_paths = sorted(folder.glob("loop_v_*.dat"))
    if not voltage_paths:
        raise MeasureError(f"{folder}: no loop_v_*.dat")
    levels = {}
    loops = {}
    for voltage_path in voltage_paths:
        level = voltage_path.stem[len("loop_v_"):]
        current_path = folder / f"loop_i_{level}.dat"
        voltage_run = wrdata.read(voltage_path)
        current_run = wrdata.read(current_path)
        try:
            loops[level] = loop_gain(voltage_run, current_run)
            levels[level] = margins(*loops[level])
        except MeasureError as error:
            raise MeasureError(f"level {level}: {error}") from None
    for current_path in sorted(folder.glob("loop_i_*.dat")):
        if current_path.stem[len("loop_i_"):] not in levels:
            raise MeasureError(f"{folder / current_path.name.replace('loop_i_', 'loop_v_')}: file not found")

    details = [f"# level {level}: {found.detail()}" for level, found in levels.items()]
    result = {
        "pm_deg": min(found.phase for found in levels.values()),
        "gm_db": min(found.gain for found in levels.values()),
        "shelf_pm_deg": min(found.shelf for found in levels.values()),
        "ugf_mhz": min(found.unity for found in levels.values()) / 1e6,
        "dc_gain_db": min(found.dc_gain for found in levels.values()),
    }

    # Poles and zeros at 1.0 V, for the datasheet. They bound nothing, so a fit that fails is
    # reported and leaves the margins standing; the datasheet then refuses for want of them.
    if "1p0" in loops:
        try:
            roots = polezero.fit(*loops["1p0"])
            result.update({f"pz_{name}": value for name, value in roots.figures().items()})
            details.append(f"# level 1p0 roots: {roots.detail()}")
        except MeasureError as error:
            details.append(f"# level 1p0: no pole-zero figures, {error}")
    return result, details


def main(argv):
    args = wrdata.parser("Loop gain at the inn cut from the two probe runs.").parse_args(argv)
    result, details = figures(wrdata.run_folder(args))
    return wrdata.conditions() + details + [wrdata.format_figure(name, value) for name, value in result.items()]


if __name__ == "__main__":
    wrdata.run(main)
