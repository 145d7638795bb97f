import struct

import numpy as np
import pytest

import port
import wrdata
from conftest import assert_fails, run_script, write_wrdata
from wrdata import MeasureError

NS = 1e-9
STEP = 0.5 * NS
END = 800 * NS
OFFSET = 4e-3
VDD = 3.0


def waveform(time, start, changes, edge):
    """Piecewise-constant level with linear edges of the given length."""
    result = np.full_like(time, start)
    level = start
    for moment, value in changes:
        ramp = np.clip((time - moment) / edge, 0.0, 1.0)
        result = np.where(time >= moment, level + (value - level) * ramp, result)
        level = value
    return result


def port_columns(fault=None):
    """A port record with an ideal decoder and a pad that follows the selected
    source with a 3 ns lag and a 4 mV offset.

    Schedule in ns: EN rises at 50, SEL0 at 200, MODE at 280, SEL1 at 350,
    src3 steps from 1.5 to 1.0 V at 500 and EN falls at 650.
    """
    time = np.arange(0.0, END + STEP / 2, STEP)
    columns = {
        "src0": waveform(time, 0.3, [], NS),
        "src1": waveform(time, 0.7, [], NS),
        "src2": waveform(time, 1.1, [], NS),
        "src3": waveform(time, 1.5, [(500 * NS, 1.0)], NS),
        "sel0": waveform(time, 0.0, [(200 * NS, 3.3)], 5 * NS),
        "sel1": waveform(time, 0.0, [(350 * NS, 3.3)], 5 * NS),
        "en": waveform(time, 0.0, [(50 * NS, 3.3), (650 * NS, 0.0)], 5 * NS),
        "mode": waveform(time, 0.0, [(280 * NS, 3.3)], 5 * NS),
        "vdd": np.full_like(time, VDD),
    }
    enabled = columns["en"] > 1.65
    channel = (columns["sel1"] > 1.65) * 2 + (columns["sel0"] > 1.65)
    for index in range(4):
        on = enabled & (channel == index)
        columns[f"s{index}"] = np.where(on, VDD, 0.0)
        columns[f"s{index}b"] = np.where(on, 0.0, VDD)
    columns["park"] = np.where(enabled, 0.0, VDD)

    for index in range(4):
        columns[f"in{index}"] = columns[f"src{index}"].copy()

    sources = np.stack([columns[f"src{index}"] for index in range(4)])
    target = np.where(enabled, sources[channel, np.arange(time.size)] + OFFSET, 0.0)
    if fault:
        fault(time, columns, target)
    pad = np.empty_like(time)
    pad[0] = target[0]
    factor = 1 - np.exp(-STEP / (3 * NS))
    for index in range(1, time.size):
        pad[index] = pad[index - 1] + (target[index] - pad[index - 1]) * factor
    columns["pad"] = pad
    return time, columns


def write_port(folder, fault=None, drop=None, after=None):
    time, columns = port_columns(fault)
    if after:
        after(time, columns)
    order = ["pad", "src0", "src1", "src2", "src3", "in0", "in1", "in2", "in3", "sel0", "sel1", "en", "mode", "vdd"]
    order += [f"s{index}" for index in range(4)] + [f"s{index}b" for index in range(4)] + ["park"]
    write_wrdata(folder / "port.dat", "time", time, {name: columns[name] for name in order if name != drop})


def window(time, start, stop):
    return (time >= start * NS) & (time < stop * NS)


# CLEAN PORT

def test_clean_port(folder):
    write_port(folder)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures == {
        "errors": 0,
        "checkpoints": 7,
        "missed": 0,
        "overlaps": 0,
        "worst_error_mv": pytest.approx(OFFSET * 1e3, abs=0.01),
        "kick_in_mv": pytest.approx(0.0, abs=1e-6),
        "kick_charge_pc": pytest.approx(0.0, abs=1e-9),
        "kick_pad_mv": pytest.approx(0.0, abs=1e-3),
        "kick_pad_below_mv": pytest.approx(0.0, abs=1e-3),
        "kick_pad_above_mv": pytest.approx(0.0, abs=1e-3),
        "stray_conduct_ns": 0.0,
        "stray_kick_mv": pytest.approx(0.0, abs=1e-6),
    }
    assert list(result.figures) == [
        "errors", "checkpoints", "missed", "overlaps", "worst_error_mv", "kick_in_mv", "kick_charge_pc", "kick_pad_mv",
        "kick_pad_below_mv", "kick_pad_above_mv", "stray_conduct_ns", "stray_kick_mv",
    ]


def scale_controls(level):
    """Control pins driven to level in place of 3.3 V."""
    def scale(time, columns):
        for name in ("sel0", "sel1", "en", "mode"):
            columns[name] = columns[name] * level / 3.3
    return scale


def test_port_with_1v2_controls(folder):
    write_port(folder, after=scale_controls(1.2))
    result = run_script("port.py", "--vctl", "1.2", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["errors"] == 0
    assert result.figures["checkpoints"] == 7


def test_1v2_controls_read_against_3v3_are_low(folder):
    write_port(folder, after=scale_controls(1.2))
    assert_fails(run_script("port.py", folder=folder), "no SEL change while EN is high")


@pytest.mark.parametrize("level", ["0", "-1.2"])
def test_control_level_must_be_positive(folder, level):
    write_port(folder)
    assert_fails(run_script("port.py", "--vctl", level, folder=folder), "not a positive voltage")


def test_checkpoint_times(folder):
    write_port(folder)
    table = wrdata.read(folder / "port.dat")
    times = port.checkpoint_times(table["time"], port.events(table))
    expected = [42.5, 192.5, 272.5, 342.5, 490.0, 642.5, 800.0]
    assert np.array(times) / NS == pytest.approx(expected, abs=0.05)


def test_small_source_move_is_no_event(folder):
    def wiggle(time, columns, target):
        columns["src0"] += np.where(window(time, 400, 420), 0.5e-3, 0.0)

    write_port(folder, wiggle)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["checkpoints"] == 7


def test_short_segment_has_no_checkpoint():
    time = np.arange(0.0, 101e-9, 1e-9)
    times = port.checkpoint_times(time, [40e-9, 45e-9, 80e-9])
    assert np.array(times) / NS == pytest.approx([30.0, 70.0, 100.0])


def test_ramp_is_one_step():
    time = np.concatenate((np.linspace(0, 10e-9, 11), np.linspace(10.001e-9, 11e-9, 400), np.linspace(12e-9, 40e-9, 29)))
    signal = np.interp(time, [0, 10e-9, 11e-9, 40e-9], [0.3, 0.3, 1.1, 1.1])
    steps = port.source_steps(time, signal)
    assert len(steps) == 1
    assert steps[0] == pytest.approx(10e-9, abs=0.01e-9)


# MISSED CHECKPOINTS

def test_pad_off_while_selected(folder):
    def stuck(time, columns, target):
        target += np.where(window(time, 205, 355), 30e-3, 0.0)

    write_port(folder, stuck)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["missed"] == 2
    assert result.figures["errors"] == 2
    assert result.figures["overlaps"] == 0
    assert result.figures["worst_error_mv"] == pytest.approx(34.0, abs=0.05)
    assert sum(line.startswith("# missed") for line in result.details) == 2


def test_pad_up_while_powered_down(folder):
    def leaky(time, columns, target):
        target += np.where(time >= 655 * NS, 50e-3, 0.0)

    write_port(folder, leaky)
    figures, details = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["missed"] == 1
    assert figures["worst_error_mv"] == pytest.approx(50.0, abs=0.05)
    assert "powered down" in details[0]


def test_pad_follows_other_channel(folder):
    def swapped(time, columns, target):
        # pad reads sel1 as the LSB while channel 1 is selected
        target[:] = np.where(window(time, 205, 352), columns["src2"] + OFFSET, target)

    write_port(folder, swapped)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["missed"] == 2


# OVERLAPS

def test_overlaps(folder):
    def overlapping(time, columns, target):
        columns["s0"] = np.where(window(time, 202, 211), VDD, columns["s0"])
        columns["s2b"] = np.where(window(time, 420, 425), 0.4, columns["s2b"])
        columns["park"] = np.where(window(time, 52, 58), VDD, columns["park"])

    write_port(folder, overlapping)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["overlaps"] == 3
    assert result.figures["missed"] == 0
    assert result.figures["errors"] == 3
    overlaps = [line for line in result.details if line.startswith("# overlap")]
    assert "park, s0" in overlaps[0]
    assert "s0, s1" in overlaps[1]
    assert "s2, s3" in overlaps[2]


def test_overlap_threshold_follows_vdd(folder):
    # 1.6 V on a gate is below half of a 3.6 V supply but above half of 3.0 V
    def marginal(time, columns, target):
        columns["s3"] = np.where(window(time, 100, 110), 1.6, columns["s3"])

    write_port(folder, marginal)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["overlaps"] == 1

    def marginal_high_supply(time, columns, target):
        marginal(time, columns, target)
        columns["vdd"] = np.full_like(time, 3.6)

    write_port(folder, marginal_high_supply)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["overlaps"] == 0


# CHANNEL CHANGE KICKS

def pulse(time, centre, width, height):
    """Triangle of the given height and full width, in ns."""
    return height * np.clip(1 - np.abs(time - centre * NS) / (width * NS / 2), 0.0, None)


def test_channel_changes(folder):
    write_port(folder)
    changes = port.channel_changes(wrdata.read(folder / "port.dat"))
    assert len(changes) == 2
    starts, stops, before, after = (np.array(values) / NS for values in zip(*changes))
    assert starts == pytest.approx([202.5, 352.5], abs=0.05)
    assert stops == pytest.approx([282.5, 500.0], abs=0.05)
    assert before == pytest.approx([192.5, 342.5], abs=0.05)
    assert after == pytest.approx([272.5, 490.0], abs=0.05)


@pytest.mark.parametrize("first, second", [(50e-3, 20e-3), (20e-3, 50e-3)])
def test_input_kick_is_worst_change(folder, first, second):
    def kicked(time, columns):
        columns["in1"] -= pulse(time, 215, 6, first)
        columns["in0"] += pulse(time, 365, 6, second)

    write_port(folder, after=kicked)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["kick_in_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.01)
    assert result.figures["errors"] == 0
    changes = [line for line in result.details if line.startswith("# channel")]
    assert len(changes) == 2
    assert f"channel 0 to 1 at 0.2025 us: in1 {-first * 1e3:+.2f} mV at 0.2150 us" in changes[0]
    assert f"channel 1 to 3 at 0.3525 us: in0 {second * 1e3:+.2f} mV at 0.3650 us" in changes[1]


# A triangle of height h and full width w under the source drives h w / 2 through 1 kohm.
@pytest.mark.parametrize("first, second", [(0.150, 0.060), (0.060, 0.150)])
def test_charge_is_worst_change(folder, first, second):
    def kicked(time, columns):
        columns["in1"] -= pulse(time, 215, 6, first * 1e-12 * 1e3 * 2 / (6 * NS))
        columns["in0"] += pulse(time, 365, 6, second * 1e-12 * 1e3 * 2 / (6 * NS))

    write_port(folder, after=kicked)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["kick_charge_pc"] == pytest.approx(max(first, second), rel=1e-3)
    changes = [line for line in result.details if line.startswith("# channel")]
    assert f"in1 {first:+.4f} pC" in changes[0]
    assert f"in0 {-second:+.4f} pC" in changes[1]


def test_charge_is_area_not_peak(folder):
    # a tall narrow kick on in1 and a low wide one on in2 in the same change
    def kicked(time, columns):
        columns["in1"] -= pulse(time, 215, 2, 50e-3)
        columns["in2"] += pulse(time, 240, 40, 10e-3)

    write_port(folder, after=kicked)
    figures, details = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["kick_in_mv"] == pytest.approx(50.0, abs=0.01)
    assert figures["kick_charge_pc"] == pytest.approx(0.2, rel=1e-3)
    assert "in1 -50.00 mV at 0.2150 us, in2 -0.2000 pC" in details[0]


def test_charge_outside_changes_is_ignored(folder):
    def kicked(time, columns):
        columns["in2"] += pulse(time, 100, 40, 80e-3)  # after EN rises, no SEL change
        columns["in3"] -= pulse(time, 540, 40, 90e-3)  # after the src3 step
        columns["in1"] -= pulse(time, 230, 6, 10e-3)

    write_port(folder, after=kicked)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["kick_charge_pc"] == pytest.approx(0.03, rel=1e-3)


def test_input_kick_outside_changes_is_ignored(folder):
    def kicked(time, columns):
        columns["in2"] += pulse(time, 100, 6, 80e-3)  # after EN rises, no SEL change
        columns["in0"] -= pulse(time, 196, 4, 60e-3)  # just ahead of a SEL change
        columns["in3"] -= pulse(time, 520, 6, 90e-3)  # after the src3 step
        columns["in1"] += pulse(time, 700, 6, 70e-3)  # powered down
        columns["in1"] -= pulse(time, 230, 6, 10e-3)

    write_port(folder, after=kicked)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["kick_in_mv"] == pytest.approx(10.0, abs=0.01)


def test_input_kick_is_against_own_source(folder):
    # every input sits 30 mV under its source; reading any other source would give 0.4 V or more
    def shifted(time, columns):
        for index in range(4):
            columns[f"in{index}"] = columns[f"src{index}"] - 30e-3

    write_port(folder, after=shifted)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["kick_in_mv"] == pytest.approx(30.0, abs=0.01)


def overshoot(time, columns, moment, level):
    columns["pad"] = np.where(window(time, moment, moment + 3), level, columns["pad"])


@pytest.mark.parametrize("first, second", [(0.100, 0.040), (0.040, 0.100)])
def test_pad_kick_is_worst_change(folder, first, second):
    # a dip under the old level just after the first change, a rise over the new level late in the second
    def kicked(time, columns):
        overshoot(time, columns, 203, 0.3 + OFFSET - first)
        overshoot(time, columns, 450, 1.5 + OFFSET + second)

    write_port(folder, after=kicked)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["kick_pad_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.01)
    assert result.figures["kick_pad_below_mv"] == pytest.approx(first * 1e3, abs=0.01)
    assert result.figures["kick_pad_above_mv"] == pytest.approx(second * 1e3, abs=0.01)
    changes = [line for line in result.details if line.startswith("# channel")]
    assert f"pad {first * 1e3:.2f} mV below 0.3040 V" in changes[0]
    assert f"pad {second * 1e3:.2f} mV above 1.5040 V" in changes[1]


def test_pad_move_within_span_is_no_kick(folder):
    # the pad may ring between the old and the new level, and goes on counting past it
    def kicked(time, columns):
        overshoot(time, columns, 220, 0.5)
        overshoot(time, columns, 240, 0.3 + OFFSET)
        overshoot(time, columns, 260, 0.704 + 5e-3)

    write_port(folder, after=kicked)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["kick_pad_mv"] == pytest.approx(5.0, abs=0.01)


# STRAY CHANNELS
# The first change is 0 to 1 from 202.5 ns, the second 1 to 3 from 352.5 ns.

def conduct(columns, time, name, start, stop):
    if name == "park":
        columns["park"] = np.where(window(time, start, stop), VDD, columns["park"])
    else:
        columns[name] = np.where(window(time, start, stop), VDD, columns[name])


@pytest.mark.parametrize("first, second", [(3.0, 1.5), (1.5, 3.0)])
def test_stray_conduction_is_worst_change(folder, first, second):
    def strayed(time, columns):
        conduct(columns, time, "s3", 210, 210 + first)
        conduct(columns, time, "s2", 370, 370 + second)

    write_port(folder, after=strayed)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["stray_conduct_ns"] == pytest.approx(max(first, second), abs=1e-6)
    assert result.figures["overlaps"] == 2
    changes = [line for line in result.details if line.startswith("# channel")]
    assert f"stray {first:.2f} ns" in changes[0]
    assert f"stray {second:.2f} ns" in changes[1]


def test_stray_conduction_adds_channels_and_park(folder):
    # s2 and park in the same change; the old and the new gate conducting together is no stray
    def strayed(time, columns):
        conduct(columns, time, "s2", 210, 212)
        conduct(columns, time, "park", 230, 231)
        conduct(columns, time, "s0", 240, 250)

    write_port(folder, after=strayed)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["stray_conduct_ns"] == pytest.approx(3.0, abs=1e-6)


def test_stray_conduction_by_the_bar_gate(folder):
    def strayed(time, columns):
        columns["s2b"] = np.where(window(time, 400, 402), 0.2, columns["s2b"])

    write_port(folder, after=strayed)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["stray_conduct_ns"] == pytest.approx(2.0, abs=1e-6)


def test_stray_conduction_just_ahead_of_the_crossing(folder):
    # the decoder may see a pin before it reaches 1.65 V
    def strayed(time, columns):
        conduct(columns, time, "s3", 198, 200)

    write_port(folder, after=strayed)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["stray_conduct_ns"] == pytest.approx(2.0, abs=1e-6)


def test_stray_conduction_outside_changes_is_ignored(folder):
    def strayed(time, columns):
        conduct(columns, time, "s2", 100, 104)  # after EN rises, no SEL change
        conduct(columns, time, "s1", 660, 670)  # powered down

    write_port(folder, after=strayed)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["stray_conduct_ns"] == 0.0
    assert figures["overlaps"] == 2


@pytest.mark.parametrize("first, second", [(40e-3, 15e-3), (15e-3, 40e-3)])
def test_stray_kick_is_worst_change(folder, first, second):
    # kicks on the joined channels count in kick_in_mv only
    def kicked(time, columns):
        columns["in3"] -= pulse(time, 215, 6, first)
        columns["in0"] += pulse(time, 380, 6, second)
        columns["in1"] += pulse(time, 220, 6, 90e-3)
        columns["in3"] += pulse(time, 400, 6, 80e-3)

    write_port(folder, after=kicked)
    result = run_script("port.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["stray_kick_mv"] == pytest.approx(max(first, second) * 1e3, abs=0.01)
    assert result.figures["kick_in_mv"] == pytest.approx(90.0, abs=0.01)
    changes = [line for line in result.details if line.startswith("# channel")]
    assert f"{first * 1e3:.2f} mV" in changes[0].split("stray")[1]
    assert f"{second * 1e3:.2f} mV" in changes[1].split("stray")[1]


def test_stray_kick_outside_changes_is_ignored(folder):
    def kicked(time, columns):
        columns["in2"] += pulse(time, 100, 6, 80e-3)  # after EN rises, no SEL change
        columns["in3"] -= pulse(time, 540, 6, 90e-3)  # after the src3 step
        columns["in2"] -= pulse(time, 230, 6, 10e-3)

    write_port(folder, after=kicked)
    figures, _ = port.figures(wrdata.read(folder / "port.dat"))
    assert figures["stray_kick_mv"] == pytest.approx(10.0, abs=0.01)


def test_sel_change_while_powered_down_is_no_change(folder):
    def late(time, columns, target):
        columns["sel0"] = np.where(time >= 700 * NS, 0.0, columns["sel0"])

    write_port(folder, late)
    changes = port.channel_changes(wrdata.read(folder / "port.dat"))
    assert len(changes) == 2


def test_no_channel_change(folder):
    def parked(time, columns, target):
        columns["en"] = np.where(time < 400 * NS, 0.0, columns["en"])

    write_port(folder, parked)
    assert_fails(run_script("port.py", folder=folder), "no SEL change while EN is high")


# PLOT

def test_plot(folder):
    write_port(folder)
    picture = folder / "port.png"
    result = run_script("port.py", "--plot", picture, folder=folder)
    assert result.returncode == 0, result.stderr
    header = picture.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    width, height = struct.unpack(">II", header[16:24])
    assert (width, height) == (800, 400)


# REFUSED INPUT

def test_missing_file(folder):
    assert_fails(run_script("port.py", folder=folder), "port.dat")


@pytest.mark.parametrize("column", ["park", "in2"])
def test_missing_column(folder, column):
    write_port(folder, drop=column)
    assert_fails(run_script("port.py", folder=folder), column)
    with pytest.raises(MeasureError, match=column):
        port.figures(wrdata.read(folder / "port.dat"))


def test_garbled_line(folder):
    write_port(folder)
    path = folder / "port.dat"
    lines = path.read_text().splitlines()
    lines[500] = lines[500].replace(" ", " -- ", 3)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("port.py", folder=folder), "line 501")


@pytest.mark.parametrize("column", ["s3", "in2"])
def test_garbled_value_in_a_change(folder, column):
    # a record cut off mid-line inside the first change
    write_port(folder)
    path = folder / "port.dat"
    lines = path.read_text().splitlines()
    header = lines[0].split()
    row = lines[421].split()
    row[header.index(column)] = "1.2e-"
    lines[421] = " ".join(row)
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("port.py", folder=folder), "line 422")


def test_no_plot_on_failure(folder):
    write_port(folder, drop="vdd")
    picture = folder / "port.png"
    assert_fails(run_script("port.py", "--plot", picture, folder=folder), "vdd")
    assert not picture.exists()
