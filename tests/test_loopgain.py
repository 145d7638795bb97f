import numpy as np
import pytest

import loopgain
import wrdata
from conftest import CASES, assert_fails, copy_case, run_script, write_wrdata
from wrdata import MeasureError

SHELF = 10 ** (-6 / 20)


def sweep(start=1e3, stop=10e9, per_decade=50):
    return np.logspace(np.log10(start), np.log10(stop), int(round(np.log10(stop / start) * per_decade)) + 1)


def solve(function, low, high):
    """Root of function between low and high, by bisection."""
    if np.sign(function(low)) == np.sign(function(high)):
        raise ValueError("root not bracketed")
    for _ in range(200):
        middle = (low + high) / 2
        if np.sign(function(middle)) == np.sign(function(low)):
            low = middle
        else:
            high = middle
    return (low + high) / 2


def pole_loop(frequency, gain, *poles):
    loop = gain * np.ones_like(frequency, dtype=complex)
    for pole in poles:
        loop = loop / (1 + 1j * frequency / pole)
    return loop


def pole_margins(gain, *poles):
    """Phase margin, gain margin, least margin above -6 dB and unity-gain frequency of pole_loop."""
    def magnitude(u):
        return abs(pole_loop(np.array([10.0 ** u]), gain, *poles)[0])

    def phase(u):
        return -sum(np.degrees(np.arctan(10.0 ** u / pole)) for pole in poles)

    top = np.log10(poles[0] * gain * 10)
    unity = solve(lambda u: magnitude(u) - 1, 0, top)
    shelf = solve(lambda u: magnitude(u) - SHELF, 0, top)
    turn = solve(lambda u: phase(u) + 180, 0, 15)
    return 180 + phase(unity), -20 * np.log10(magnitude(turn)), 180 + phase(shelf), 10**unity


def bump(u, center, height, width):
    return height * np.exp(-(((u - center) / width) ** 2))


def rolloff(u, center=9.0):
    """Phase that falls by 180 degrees around center and passes -180 there."""
    return -90 * (1 + np.tanh((u - center) / 0.3))


def shaped_loop(frequency, gain_db, phase_deg):
    u = np.log10(frequency)
    return 10 ** (gain_db(u) / 20) * np.exp(1j * np.radians(phase_deg(u)))


def write_probe_runs(folder, level, frequency, loop, names=("vinn", "iprobe")):
    """Probe runs of a unilateral loop with the given T, loaded both ways.

    The input side has admittance y11 at inn and the amplifier drives fb with
    y21 * v(inn) into its output admittance y22, so T = y21 / (y11 + y22).
    """
    s = 2j * np.pi * frequency
    y11 = 1e-5 + s * 0.5e-12
    y22 = 1e-3 + s * 1e-12
    y21 = loop * (y11 + y22)
    total = y11 + y21 + y22
    vinn_v = -y22 / total
    iprobe_v = y11 * vinn_v
    vinn_i = 1 / total
    iprobe_i = -(y21 + y22) / total
    write_wrdata(folder / f"loop_v_{level}.dat", "frequency", frequency, dict(zip(names, (vinn_v, iprobe_v))))
    write_wrdata(folder / f"loop_i_{level}.dat", "frequency", frequency, dict(zip(names, (vinn_i, iprobe_i))))


# KNOWN LOOPS IN NGSPICE

def known_loop(frequency):
    """Closed form of the loop in the known-loop case deck."""
    s = 2j * np.pi * frequency
    amplifier = 1000 / (1 + s * 1e3 * 1.59154943e-9)
    output = 1e3
    admittance = 1 / output + 1 / 100e3 + s * 1e-12 + 1 / 1e6 + s * 0.5e-12
    return amplifier / output / admittance


def known_poles_loop(frequency):
    """Closed form of the loop in the three-pole case deck."""
    s = 2j * np.pi * frequency
    amplifier = 100 / ((1 + s * 1e3 * 1.59154943e-9) * (1 + s * 1e3 * 7.95774715e-12))
    output = 1e3
    admittance = 1 / output + 1 / 100e3 + s * 1e-12 + 1 / 1e6 + s * 0.5e-12
    return amplifier / output / admittance


def test_known_loop_matches_closed_form():
    voltage_run = wrdata.read(CASES / "loop_v_known.dat")
    current_run = wrdata.read(CASES / "loop_i_known.dat")
    frequency, loop = loopgain.loop_gain(voltage_run, current_run)
    assert np.allclose(loop, known_loop(frequency), rtol=1e-4, atol=0)
    assert loop[0].real > 900


def test_known_loop_has_no_gain_margin(folder):
    # two poles never take the phase to -180 degrees
    copy_case("loop_v_known.dat", folder)
    copy_case("loop_i_known.dat", folder)
    assert_fails(run_script("loopgain.py", folder=folder), "level known: the phase never reaches -180 degrees")


def test_known_poles_loop_matches_closed_form():
    voltage_run = wrdata.read(CASES / "loop_v_poles.dat")
    current_run = wrdata.read(CASES / "loop_i_poles.dat")
    frequency, loop = loopgain.loop_gain(voltage_run, current_run)
    # wrdata's nine digits leave T unresolved once it falls below about -140 dB
    resolved = frequency <= 1e9
    assert np.allclose(loop[resolved], known_poles_loop(frequency[resolved]), rtol=1e-4, atol=0)


def test_known_poles_loop_figures(folder):
    copy_case("loop_v_poles.dat", folder)
    copy_case("loop_i_poles.dat", folder)
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr

    dense = np.logspace(3, 10, 700001)
    loop = known_poles_loop(dense)
    gain_db = 20 * np.log10(np.abs(loop))
    phase = np.degrees(np.unwrap(np.angle(loop)))
    unity = np.flatnonzero(gain_db <= 0)[0]
    turn = np.flatnonzero(phase <= -180)[0]
    shelf = gain_db >= -6
    assert result.figures["ugf_mhz"] == pytest.approx(dense[unity] / 1e6, rel=0.002)
    assert result.figures["pm_deg"] == pytest.approx(180 + phase[unity], abs=0.2)
    assert result.figures["gm_db"] == pytest.approx(-gain_db[turn], abs=0.05)
    assert result.figures["shelf_pm_deg"] == pytest.approx(np.min(180 + phase[shelf]), abs=0.2)
    assert result.figures["dc_gain_db"] == pytest.approx(gain_db[0], abs=0.01)
    assert 55 < result.figures["pm_deg"] < 65
    assert 15 < result.figures["gm_db"] < 30
    assert 40 < result.figures["shelf_pm_deg"] < 50
    assert any(line.startswith("# level poles:") for line in result.details)


# POLE LOOPS

def test_pole_loop_margins(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr
    margin, gain_margin, shelf, unity = pole_margins(1000, 30e3, 40e6, 1e9)
    assert 40 < margin < 60
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result.figures["gm_db"] == pytest.approx(gain_margin, abs=0.05)
    assert result.figures["shelf_pm_deg"] == pytest.approx(shelf, abs=0.2)
    assert result.figures["ugf_mhz"] == pytest.approx(unity / 1e6, rel=0.002)
    assert result.figures["dc_gain_db"] == pytest.approx(60.0, abs=0.01)


def test_equal_poles_gain_margin(folder):
    # three equal poles pass -180 degrees at sqrt(3) times the pole, where |T| is A / 8
    frequency = sweep(stop=100e6)
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 4, 1e6, 1e6, 1e6))
    figures, details = loopgain.figures(folder)
    assert figures["gm_db"] == pytest.approx(20 * np.log10(2), abs=0.02)
    assert "at 1.732 MHz" in details[0]

    unity = np.sqrt(4 ** (2 / 3) - 1)
    assert figures["pm_deg"] == pytest.approx(180 - 3 * np.degrees(np.arctan(unity)), abs=0.2)
    assert figures["ugf_mhz"] == pytest.approx(unity, rel=0.002)


def test_phase_unwrapped_past_180(folder):
    # three poles take the phase below -180 degrees before |T| reaches 1
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 1e6, 2e6, 3e6))
    figures, _ = loopgain.figures(folder)
    assert figures["pm_deg"] < -30
    assert figures["gm_db"] < -30


@pytest.mark.parametrize("order", [("0p3", "1p5"), ("1p5", "0p3")])
def test_worst_level_in_either_order(folder, order):
    # the first level has the least phase margin and shelf margin, the second the least
    # gain margin, unity-gain frequency and DC gain
    frequency = sweep()
    first, second = order
    write_probe_runs(folder, first, frequency, pole_loop(frequency, 2000, 30e3, 40e6, 20e9))
    write_probe_runs(folder, second, frequency, pole_loop(frequency, 300, 30e3, 200e6, 250e6))
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr

    margin, gain_margin, shelf, unity = pole_margins(2000, 30e3, 40e6, 20e9)
    other_margin, other_gain_margin, other_shelf, other_unity = pole_margins(300, 30e3, 200e6, 250e6)
    assert margin < other_margin and shelf < other_shelf
    assert other_gain_margin < gain_margin and other_unity < unity
    assert result.figures["pm_deg"] == pytest.approx(margin, abs=0.2)
    assert result.figures["shelf_pm_deg"] == pytest.approx(shelf, abs=0.2)
    assert result.figures["gm_db"] == pytest.approx(other_gain_margin, abs=0.05)
    assert result.figures["ugf_mhz"] == pytest.approx(other_unity / 1e6, rel=0.002)
    assert result.figures["dc_gain_db"] == pytest.approx(20 * np.log10(300), abs=0.01)
    assert len(result.details) == 2


# SHAPED LOOPS

def bumped_gain(u):
    """Falls through 0 dB near 1 MHz, rises back over it and falls again near 3.8 MHz."""
    return 60 - 20 * (u - 3) + bump(u, 6.5, 14, 0.2)


BUMPED_CROSSINGS = [
    solve(lambda u: bumped_gain(u), 5.5, 6.15),
    solve(lambda u: bumped_gain(u), 6.15, 6.45),
    solve(lambda u: bumped_gain(u), 6.45, 7.0),
]


@pytest.mark.parametrize("depths", [(70, 40, 0), (40, 70, 0), (40, 0, 70)], ids=["first", "rising", "last"])
def test_worst_crossing(folder, depths):
    # a phase dip at each crossing, the deepest at a different one in each case
    def phase(u):
        dips = sum(bump(u, center, depth, 0.1) for center, depth in zip(BUMPED_CROSSINGS, depths))
        return -90 - dips + rolloff(u)

    frequency = sweep(per_decade=200)
    write_probe_runs(folder, "1p0", frequency, shaped_loop(frequency, bumped_gain, phase))
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr

    expected = [180 + phase(u) for u in BUMPED_CROSSINGS]
    assert np.argmin(expected) == np.argmax(depths)
    assert result.figures["pm_deg"] == pytest.approx(min(expected), abs=0.1)
    assert min(expected) < 25
    assert result.figures["ugf_mhz"] == pytest.approx(10 ** BUMPED_CROSSINGS[0] / 1e6, rel=0.002)


def test_single_crossing_reads_the_first_falling_edge(folder):
    frequency = sweep(per_decade=200)
    loop = shaped_loop(frequency, lambda u: 60 - 20 * (u - 3), lambda u: -120 - 60 * (1 + np.tanh((u - 9) / 0.3)))
    write_probe_runs(folder, "1p0", frequency, loop)
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr
    assert result.figures["pm_deg"] == pytest.approx(60, abs=0.05)
    assert result.figures["ugf_mhz"] == pytest.approx(1.0, rel=0.002)
    assert result.figures["gm_db"] == pytest.approx(60, abs=0.05)


@pytest.mark.parametrize("heights", [(12, 0), (0, 24)], ids=["first", "second"])
def test_worst_phase_crossing(folder, heights):
    # the phase dips past -180 degrees at 10 MHz and 40 MHz and rolls off through it at 1 GHz;
    # a gain bump lifts one of the two dips
    def gain(u):
        return 60 - 20 * (u - 3) + bump(u, 7.0, heights[0], 0.2) + bump(u, 7.6, heights[1], 0.2)

    def phase(u):
        return -90 - bump(u, 7.0, 110, 0.1) - bump(u, 7.6, 110, 0.1) + rolloff(u)

    margins = []
    for center in (7.0, 7.6):
        entry = solve(lambda u: phase(u) + 180, center - 0.1, center)
        leave = solve(lambda u: phase(u) + 180, center, center + 0.1)
        margins.append(min(-gain(entry), -gain(leave)))
    margins.append(-gain(solve(lambda u: phase(u) + 180, 8.5, 9.5)))
    lifted = int(np.argmax(heights))
    assert np.argmin(margins) == lifted
    assert min(margins) < 12
    assert margins[1 - lifted] > min(margins) + 5

    frequency = sweep(per_decade=200)
    write_probe_runs(folder, "1p0", frequency, shaped_loop(frequency, gain, phase))
    figures, _ = loopgain.figures(folder)
    assert figures["gm_db"] == pytest.approx(min(margins), abs=0.05)
    assert figures["pm_deg"] > 85


@pytest.mark.parametrize("depths", [(60, 40), (40, 60)], ids=["high_gain_first", "shelf_edge_first"])
def test_shelf_margin(folder, depths):
    # dips at +9 dB and at -5 dB, both in the shelf, and a deeper one at -10 dB that is below it
    def gain(u):
        return 60 - 20 * (u - 3)

    def phase(u):
        dips = bump(u, 5.55, depths[0], 0.1) + bump(u, 6.25, depths[1], 0.1) + bump(u, 6.5, 80, 0.05)
        return -90 - dips + rolloff(u)

    frequency = sweep(per_decade=200)
    write_probe_runs(folder, "1p0", frequency, shaped_loop(frequency, gain, phase))
    result = run_script("loopgain.py", folder=folder)
    assert result.returncode == 0, result.stderr

    dense = np.linspace(3, 6.3, 3300001)
    expected = np.min(180 + phase(dense))
    assert expected == pytest.approx(30, abs=0.5)
    assert result.figures["shelf_pm_deg"] == pytest.approx(expected, abs=0.1)
    assert result.figures["pm_deg"] > 80


# UNDECIDED FIGURES

def test_unity_above_sweep(folder):
    frequency = sweep(stop=1e6)
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    assert_fails(run_script("loopgain.py", folder=folder), "above the sweep")


def test_unity_below_sweep():
    frequency = sweep(start=1e9)
    with pytest.raises(MeasureError, match="below the sweep"):
        loopgain.margins(frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))


def test_phase_never_reaches_180(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6))
    assert_fails(run_script("loopgain.py", folder=folder), "never reaches -180 degrees")


def test_shelf_past_sweep(folder):
    # -4 dB at the last point, past a -180 degree crossing
    frequency = sweep(stop=10**6.2)
    loop = shaped_loop(frequency, lambda u: 60 - 20 * (u - 3), lambda u: -90 * (2 + np.tanh((u - 6.1) / 0.03)))
    write_probe_runs(folder, "1p0", frequency, loop)
    assert_fails(run_script("loopgain.py", folder=folder), "above -6 dB")


def test_undecided_level_named(folder):
    frequency = sweep()
    write_probe_runs(folder, "0p3", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    write_probe_runs(folder, "1p5", frequency, pole_loop(frequency, 1000, 30e3, 40e6))
    assert_fails(run_script("loopgain.py", folder=folder), "level 1p5")


# REFUSED INPUT

def test_no_files(folder):
    assert_fails(run_script("loopgain.py", folder=folder), "loop_v_")


def test_current_run_missing(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    (folder / "loop_i_1p0.dat").unlink()
    assert_fails(run_script("loopgain.py", folder=folder), "loop_i_1p0.dat")


def test_voltage_run_missing(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    write_probe_runs(folder, "1p5", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    (folder / "loop_v_1p5.dat").unlink()
    assert_fails(run_script("loopgain.py", folder=folder), "loop_v_1p5.dat")


def test_frequencies_differ(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    other = sweep(per_decade=40)
    write_probe_runs(folder, "other", other, pole_loop(other, 1000, 30e3, 40e6, 1e9))
    (folder / "loop_i_1p0.dat").write_text((folder / "loop_i_other.dat").read_text())
    assert_fails(run_script("loopgain.py", folder=folder), "differ in frequency")


def test_garbled_line(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9))
    path = folder / "loop_v_1p0.dat"
    lines = path.read_text().splitlines()
    lines[3] = lines[3] + " 1.0"
    path.write_text("\n".join(lines) + "\n")
    assert_fails(run_script("loopgain.py", folder=folder), "line 4")


def test_missing_column(folder):
    frequency = sweep()
    write_probe_runs(folder, "1p0", frequency, pole_loop(frequency, 1000, 30e3, 40e6, 1e9), names=("vinn", "ifb"))
    assert_fails(run_script("loopgain.py", folder=folder), "iprobe")


def test_real_columns_refused(folder):
    frequency = sweep()
    loop = pole_loop(frequency, 1000, 30e3, 40e6, 1e9)
    write_probe_runs(folder, "1p0", frequency, loop)
    write_wrdata(folder / "loop_v_1p0.dat", "frequency", frequency, {"vinn": np.abs(loop), "iprobe": np.abs(loop)})
    assert_fails(run_script("loopgain.py", folder=folder), "must be complex")
