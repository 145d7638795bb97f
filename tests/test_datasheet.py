import csv
import importlib.util
import json
import shutil
import subprocess
import sys
from types import SimpleNamespace

import numpy as np
import pytest

from conftest import CASES, ROOT, write_wrdata

SCRIPT = ROOT / "doc" / "datasheet.py"
SHEET = CASES / "datasheet"
CORNERS = ("tt_3v3_27C", "ss_3v0_m40C", "ss_3v0_85C", "ff_3v6_m40C", "ff_3v6_85C")
BENCHES = {
    "bandwidth_fast": "closed_loop",
    "bandwidth_fast_stretch": "closed_loop",
    "phase_margin_slow": "loop",
    "settle_fall": "step",
    "offset": "offset",
    "model_agreement": "model",
    "amp_phase_margin": "amp",
    "supply_off_low_high": "powerdown",
    "stray_conduction": "port",
    "model_channel_change": "model",
    "logic_bench": "rtl",
    "logic_reset": "rtl",
    "flow_setup_slack": "flow",
    "flow_hold_slack": "flow",
    "flow_route_violations": "flow",
    "lu_b": "latchup",
    "mux4_isolation": "mux4",
    "bias_current_ratio": "bias",
    "padnet_resistance": "padnet",
}
RECORDS = ("daymux", "core", "mux4", "bias", "padnet")
EXTRACTED = "* The cells of bench {bench}\n* core, extracted by Magic\n.subckt core inp inn out vbp x g a vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* core\n.subckt core inp inn out vbp x g a vdd vss\n.ends\n"
SETTLE_ERROR = {"tt_3v3_27C": "4.2", "ss_3v0_m40C": "6.1", "ss_3v0_85C": "8.7", "ff_3v6_m40C": "3.3", "ff_3v6_85C": "5"}
CHANNEL_ERROR = {"tt_3v3_27C": "7.5", "ss_3v0_m40C": "9.2", "ss_3v0_85C": "11.4", "ff_3v6_m40C": "6.3", "ff_3v6_85C": "8"}
STRAY_KICK = {"tt_3v3_27C": 41.2, "ss_3v0_m40C": 35.0, "ss_3v0_85C": 28.7, "ff_3v6_m40C": 63.5, "ff_3v6_85C": 47.9}
OVERSHOOT = {  # percent, fast and slow mode
    "tt_3v3_27C": (4.51, 0.0), "ss_3v0_m40C": (2.1, 0.0), "ss_3v0_85C": (0.85, 1.3e-05),
    "ff_3v6_m40C": (7.74, 0.02), "ff_3v6_85C": (5.02, 0.0),
}
NS = 1e-9


def load_datasheet():
    spec = importlib.util.spec_from_file_location("datasheet", SCRIPT)
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def place(folder, bench, cells=EXTRACTED):
    folder.mkdir(parents=True, exist_ok=True)
    if not (folder / "cells.spice").exists():
        (folder / "cells.spice").write_text(cells.format(bench=bench))
    return folder


def ramp(time, start, stop, low, high):
    return low + (high - low) * np.clip((time - start) / (stop - start), 0.0, 1.0)


def port_record(path):
    """Channel 0 to 1 at 152.5 ns in fast mode: in1 kicked by -50 mV, the pad 30 mV below 0.3 V."""
    time = np.arange(0.0, 400 * NS + NS / 2, NS)
    sources = (0.3, 0.7, 1.1, 1.5)
    columns = {f"src{channel}": np.full_like(time, level) for channel, level in enumerate(sources)}
    columns.update({f"in{channel}": np.full_like(time, level) for channel, level in enumerate(sources)})
    columns["in1"] = columns["in1"] - 0.05 * np.clip(1 - np.abs(time - 157 * NS) / (2 * NS), 0.0, None)
    columns["sel0"] = ramp(time, 150 * NS, 155 * NS, 0.0, 3.3)
    columns["sel1"] = np.zeros_like(time)
    columns["en"] = ramp(time, 20 * NS, 25 * NS, 0.0, 3.3)
    columns["mode"] = np.full_like(time, 3.3)
    columns["vdd"] = np.full_like(time, 3.3)
    enabled = columns["en"] > 1.65
    channel = (columns["sel0"] > 1.65).astype(int)
    for index in range(4):
        on = enabled & (channel == index)
        columns[f"s{index}"] = np.where(on, 3.3, 0.0)
        columns[f"s{index}b"] = np.where(on, 0.0, 3.3)
    columns["park"] = np.where(enabled, 0.0, 3.3)
    pad = np.interp(time, [153 * NS, 156 * NS, 175 * NS], [0.3, 0.27, 0.7])
    columns["pad"] = np.where(enabled, pad, 0.0)
    order = ["pad"] + [name for name in columns if name != "pad"]
    write_wrdata(path, "time", time, {name: columns[name] for name in order})


def wake_record(path):
    time = np.arange(0.0, 3000 * NS, 2 * NS)
    enable = ramp(time, 1000 * NS, 1005 * NS, 0.0, 3.3)
    pad = np.where(time > 1020 * NS, 1.0 - np.exp(-(time - 1020 * NS) / (20 * NS)), 0.0)
    write_wrdata(path, "time", time, {"en": enable, "pad": pad})


def build_record(root, reverse=False):
    records = root / "records"
    for name in RECORDS:
        (records / name / "spec").mkdir(parents=True)
        shutil.copy(SHEET / f"{name}_report.json", records / name / "report.json")
        lines = (SHEET / f"{name}_values.csv").read_text().splitlines()
        body = lines[1:][::-1] if reverse else lines[1:]
        (records / name / "spec" / "values.csv").write_text("\n".join([lines[0]] + body) + "\n")

    # row folders, with the closed-loop runs on the schematic
    for name in RECORDS:
        for line in csv.DictReader((SHEET / f"{name}_values.csv").open()):
            bench = BENCHES[line["row"]]
            head, _, tail = line["where"].partition(",")
            folder = "_".join(head.replace("=", " ").split())
            cells = SCHEMATIC if bench == "closed_loop" else EXTRACTED
            spec = records / name / "spec" / bench
            if "samples" in tail:
                for sample in (1, 2):
                    place(spec / f"{folder}_sample_{sample}", bench, cells)
            else:
                place(spec / folder, bench, cells)

    spec = records / "daymux" / "spec"
    for corner in CORNERS:
        for mode in (0, 1):
            loop = place(spec / "loop" / f"{corner}_mode_{mode}", "loop")
            shutil.copy(CASES / "loop_v_poles.dat", loop / "loop_v_1p0.dat")
            shutil.copy(CASES / "loop_i_poles.dat", loop / "loop_i_1p0.dat")
        port = place(spec / "port" / corner, "port")
        port_record(port / "port.dat")
        (port / "post.log").write_text(f"kick_in_mv = 50\nstray_kick_mv = {STRAY_KICK[corner]}\n")
        model = place(spec / "model" / corner, "model")
        shutil.copy(SHEET / "model.params", model / f"{corner}.params")
        for file_name in ("dc_fast.dat", "dc_slow.dat", "step_model.dat", "nodal_fast.csv", "nodal_slow.csv"):
            shutil.copy(SHEET / file_name, model / file_name)
        log = (SHEET / "model_command.txt").read_text().replace("= 4.2", f"= {SETTLE_ERROR[corner]}")
        (model / "command.log").write_text(log + f"channel_error_pct = {CHANNEL_ERROR[corner]}\n")
        shutil.copy(CASES / "rc_step.dat", model / "step_transistor.dat")
        for mode, overshoot in zip((1, 0), OVERSHOOT[corner]):
            step = place(spec / "step" / f"{corner}_mode_{mode}", "step")
            (step / "post.log").write_text(f"rise_ns = 60\nfall_ns = 70\novershoot_pct = {overshoot}\n")
    shutil.copy(SHEET / "flow_command.txt", spec / "flow" / "tt_3v3_27C" / "command.log")
    for mode in (0, 1):
        shutil.copy(CASES / "rc_step.dat", place(spec / "step" / f"tt_3v3_27C_mode_{mode}", "step") / "step.dat")
        wake_record(place(spec / "wake" / f"tt_3v3_27C_mode_{mode}", "wake") / "wake.dat")
    return records


def run_datasheet(records, out):
    command = [sys.executable, str(SCRIPT), "--records", str(records), "--out", str(out), "--project", str(SHEET)]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)


@pytest.fixture
def record(tmp_path):
    return build_record(tmp_path)


# KNOWN RECORD

EXPECTED = [
    "| `bandwidth_fast` closed-loop -3 dB bandwidth, input to pad, fast mode | at least 8 MHz | 14.34 MHz"
    " | ss_3v0_85C mode=1 | schematic | met |",
    "| `phase_margin_slow` phase margin of the buffer's loop gain, slow mode | at least 55 deg | 83 deg"
    " | ff_3v6_m40C mode=0 | extracted | met |",
    "| `settle_fall` 1.1 to 0.6 V step, time to stay within 0.1% of the final value, falling, fast mode"
    " | at most 300 ns | 312.5 ns | tt_3v3_27C mode=1 | extracted | unmet, pending |",
    " | -15 to 15 mV | 8.161 mV | tt_3v3_27C mode=1, 3sigma of 2 samples | extracted | met |",
    "| `bandwidth_fast_stretch` closed-loop -3 dB bandwidth, fast mode (stretch) | at least 15 MHz | 14.34 MHz"
    " | ss_3v0_85C mode=1 | schematic | missed, stretch |",
    " | at most 15 % | 8.7 % | ss_3v0_85C | model against extracted | met |",
    " | at least 50 dB | none |  |  | not built, pending |",
    "- `settle_fall` (unmet, pending): a stand-in miss with its own reason",
    "- `channel_rejection` (not built, pending): the rejection bench is not written yet",
    "- `mux4_layout`: mux4 drawn and extracted with its own configuration, not built yet",
    # rows that run at no corner, and the flow's slack at the corner of the flow that its report names
    " | at most 0 | 0 | no corner | RTL | met |",
    " | at least 0 ns | 15.17 ns | slow corner of the flow | routed layout | met |",
    " | at least 0 ns | 0.1155 ns | fast corner of the flow | routed layout | met |",
    " | at most 0 | 0 | no corner | routed layout | met |",
    " | at most 20 um | 9 um | no corner | drawn layout | met |",
    " | at most 0.5 ns | 0.31 ns | ff_3v6_m40C | extracted | met |",
    " | at most 0.2 uA | 0.0071 uA | ff_3v6_85C | extracted | met |",
    " | at least 55 deg | 84.43 deg | ff_3v6_m40C mode=1 | extracted | met |",
    "| tt_3v3_27C | fast | 39.9 dB | 8.99 MHz | 61.6 deg |",
    "| fast | 69.1 ns | 69.1 ns | 0.00 % | 0.156 us |",
    # the step's overshoot as the step bench printed it, at every corner
    "| ff_3v6_m40C | 7.74 % | 0.02 % |",
    "| ss_3v0_85C | 0.85 % | 0.00 % |",
    "In fast mode the step overshoots by 0.85% (ss_3v0_85C) to 7.74% (ff_3v6_m40C).",
    "| tt_3v3_27C | fast | 1.50 mV | 1.50 mV | 1.50 mV |",
    "| tt_3v3_27C | slow | 0.75 mV | -1.00 mV | 2.00 mV |",
    # the -50 mV triangle 4 ns wide on in1 draws 0.1 V ns through 1 kohm, 0.1 pC out of the input
    "| tt_3v3_27C | 0.100 pC out of in1, channel 0 to 1, fast mode | -50 mV on in1, channel 0 to 1, fast mode"
    " | 30 mV below 0.30 V, channel 0 to 1, fast mode | 0 ns | 41.2 mV | extracted |",
    " | 0.31 ns | 63.5 mV | extracted |",
    "The longest time that a channel other than the old and the new one conducts during a change is 0.31 ns"
    " (ff_3v6_m40C), and the largest kick on the input of such a channel is 63.5 mV (ff_3v6_m40C). The worst input"
    " kick is on the newly selected input at every corner. The pad leaves the span of its settled levels by at most"
    " 30 mV, below 0.30 V (tt_3v3_27C).",
    # the drawn blocks, each row with its block and configuration, and each block's area and wiring
    "| core | `signoff/core.toml` | `amp_phase_margin` phase margin of the extracted core",
    "| mux4 | `signoff/mux4.toml` | `mux4_isolation` isolation of the three off channels driven in phase, 10 MHz,"
    " into the pair gate's load | at least 55 dB | 60.4 dB | ss_3v0_85C | extracted | met |",
    "| bias | `signoff/bias.toml` | `bias_current_ratio` fast to slow current ratio of the vbp diode | 7 to 9"
    " | 8.11 | ff_3v6_m40C | extracted | met |",
    "| padnet | `signoff/padnet.toml` | `padnet_resistance` DC resistance from out to pad with the clamps in place"
    " | 60 to 140 ohm | 85.6 ohm | ff_3v6_m40C | extracted | met |",
    "| mux4 | 812 um2 | 42 fF | `signoff/mux4.toml` |",
    "| padnet | 402 um2 | 36 fF | `signoff/padnet.toml` |",
    "A source of extracted means that every drawn block in the run (core, mux4, bias and padnet) ran from its"
    " extraction",
    # nodal model: 50 and 50.5 Hz and 24 and 24.5 MHz lie within 5% and are doublets, a pole at
    # 40 MHz and a zero at 41 MHz in the right half-plane are not, and 5 GHz lies above the band;
    # p1 is the first pole outside a doublet
    "| tt_3v3_27C | fast | 40.2 dB | 39.9 dB | 9.1 MHz | 8.99 MHz | 60.5 deg | 61.6 deg |",
    "| tt_3v3_27C | fast | 50 Hz (d), 10 kHz, 24 MHz (d), 80 MHz (Q 0.50) | 50.5 Hz (d), 24.5 MHz (d), 66 MHz, 500 MHz RHP |",
    # one zero at 33.4 MHz cancels the pole there, not the one at 34.9 MHz as well
    "| tt_3v3_27C | slow | 2 kHz, 21 MHz (Q 0.93), 33.4 MHz (d), 34.9 MHz, 40 MHz | 14 MHz, 33.4 MHz (d), 41 MHz RHP |",
    "| tt_3v3_27C | fast | 0.8 pF | 70 MHz | 80 MHz (Q 0.50) | 66 MHz |",
    "| tt_3v3_27C | fast | 7.96 MHz | 31.8 MHz | 9.1 MHz | 8.99 MHz | 4.24 kHz | 17 kHz | 10 kHz | 41.1 MHz | 66 MHz"
    " | 94.7 MHz | 42.1 MHz | 80 MHz (Q 0.50) | 75.8 MHz |",
    "| tt_3v3_27C | 4.2 % | 2.5 % | 7.5 % | 3.1 % | 6.4 % | extracted |",
    "| ss_3v0_85C | 8.7 % | 2.5 % | 11.4 % | 3.1 % | 6.4 % | extracted |",
    "| tt_3v3_27C | fast | 66.0 | 10 | 45 | 0.60 | 80 |",
    "| tt_3v3_27C | slow | 68.0 | 2 | 15 | 0.95 | 40 |",
    # every parameter of a model card, so that the model can be rebuilt from the table
    "| corner | mode | a0 (dB) | p1 (kHz) | p2 (MHz) | q2 | z1 (MHz) | slew up (V/us) | slew down (V/us) | swing low (V)"
    " | swing high (V) | vos (mV) | tau_wake (ns) | tau_off (ns) | vwind (mV) | rsil (ohm) | rpd (ohm) | tsel (ns)"
    " | cout (pF) | cfit (pF) |",
    "| ff_3v6_85C | slow | 68.0 | 2 | 15 | 0.95 | 40 | 1.9 | 1.8 | 0.040 | 2.700 | 1.00 | 250 | 50 | 56.9 | 100.0"
    " | 226.7 | 52.4 | 2.580 | 20 |",
]


@pytest.mark.parametrize("reverse", [False, True], ids=["csv order", "reversed"])
def test_known_record(tmp_path, reverse):
    records = build_record(tmp_path, reverse)
    out = tmp_path / "out"
    result = run_datasheet(records, out)
    assert result.returncode == 0, result.stderr
    text = (out / "datasheet.md").read_text()
    first = text.splitlines()[0]
    assert "make datasheet" in first and "doc/datasheet.py" in first
    assert "SIGNOFF OPEN" in text and "SIGNOFF PASS" in text
    for line in EXPECTED:
        assert line in text, line
    order = ["`bandwidth_fast`", "`phase_margin_slow`", "`settle_fall`", "`offset`", "`stray_conduction`",
             "`bandwidth_fast_stretch`", "`model_agreement`", "`logic_bench`", "`flow_setup_slack`", "`lu_b`"]
    assert [text.index(f"| {name} ") for name in order] == sorted(text.index(f"| {name} ") for name in order)
    for name in ("logic_bench", "logic_reset", "flow_route_violations", "lu_b"):
        line = next(line for line in text.splitlines() if line.startswith(f"| `{name}` "))
        assert "| no corner |" in line and "tt_3v3_27C" not in line, line
    for name in ("loop", "step", "wake", "dc", "kick", "model"):
        size = (out / f"datasheet_{name}.png").stat().st_size
        assert 10e3 < size < 150e3, (name, size)
        assert f"(datasheet_{name}.png)" in text


def test_flow_hold_at_slow_corner(record, tmp_path):
    log = record / "daymux" / "spec" / "flow" / "tt_3v3_27C" / "command.log"
    edit_text(log, "hold 0.2738 ns", "hold 0.1155 ns")
    edit_text(log, "fast setup 15.6615 ns, hold 0.1155 ns", "fast setup 15.6615 ns, hold 0.2738 ns")
    edit_text(log, "worst hold at fast", "worst hold at slow")
    result = run_datasheet(record, tmp_path / "out")
    assert result.returncode == 0, result.stderr
    text = (tmp_path / "out" / "datasheet.md").read_text()
    assert " | at least 0 ns | 0.1155 ns | slow corner of the flow | routed layout | met |" in text
    assert "fast corner of the flow" not in text


def roots(poles, zeros):
    return {"pole": [(frequency, None, True) for frequency in poles],
            "zero": [(frequency, None, True) for frequency in zeros]}


@pytest.mark.parametrize("reverse", [False, True], ids=["rising", "falling"])
def test_doublet_pairs(reverse):
    datasheet = load_datasheet()
    order = (lambda items: items[::-1]) if reverse else (lambda items: items)

    # one zero between two poles cancels only the nearer
    found = roots(order([33.4e6, 34.9e6]), [33.4e6])
    paired = datasheet.doublet_pairs(found)
    assert [found["pole"][index][0] for index in paired["pole"]] == [33.4e6]
    assert paired["zero"] == {0}
    assert datasheet.uncancelled(found, "pole") == [(34.9e6, None, True)]

    # two zeros nearest to one pole: the nearer zero takes it, the other stays
    found = roots([10e6, 50e6], order([10.2e6, 10.4e6]))
    paired = datasheet.doublet_pairs(found)
    assert paired["pole"] == {0}
    assert [found["zero"][index][0] for index in paired["zero"]] == [10.2e6]
    assert datasheet.uncancelled(found, "zero") == [(10.4e6, None, True)]

    # beyond 5%, a complex pole or a right-half-plane zero never cancels
    found = {"pole": order([(10e6, None, True), (20e6, 0.7, True)]),
             "zero": order([(10.6e6, None, True), (20e6, None, False)])}
    assert datasheet.doublet_pairs(found) == {"pole": set(), "zero": set()}


def test_read_logged(tmp_path):
    datasheet = load_datasheet()
    (tmp_path / "run.log").write_text("stray_kick_mv       =  6.35000e+01 at=  2.01000e-05\nkick = 1\n")
    assert datasheet.read_logged(tmp_path, ("stray_kick_mv",)) == {"stray_kick_mv": 63.5}
    (tmp_path / "post.log").write_text("stray_kick_mv = 64.1\n")
    assert datasheet.read_logged(tmp_path, ("stray_kick_mv",)) == {"stray_kick_mv": 64.1}
    (tmp_path / "post.log").write_text("stray_kick_mv = 64.1\nstray_kick_mv = 12\n")
    with pytest.raises(datasheet.Refusal, match="printed twice"):
        datasheet.read_logged(tmp_path, ("stray_kick_mv",))
    with pytest.raises(datasheet.Refusal, match="no overshoot_pct printed"):
        datasheet.read_logged(tmp_path, ("overshoot_pct",))
    with pytest.raises(datasheet.Refusal, match="no run.log or post.log"):
        datasheet.read_logged(tmp_path / "empty", ("overshoot_pct",))


class FakeRecord:
    def run(self, where=None, bench=None):
        return f"{bench}, {where}"


@pytest.mark.parametrize("reverse", [False, True], ids=["csv order", "reversed"])
def test_worst_over_corners(reverse):
    datasheet = load_datasheet()
    corners = ["tt_3v3_27C", "ff_3v6_m40C"][::-1 if reverse else 1]
    change = {"tt_3v3_27C": (0.0, 3, 0, (0, 0.5, 0.0), (0.01, "below", 0.3)),
              "ff_3v6_m40C": (0.0, 1, 2, (1, 0.7, 0.0), (0.04, "above", 1.1))}
    sheet = {
        "daymux": FakeRecord(),
        "corners": [{"name": corner} for corner in corners],
        "port": {corner: {"stray_ns": {"tt_3v3_27C": 0.2, "ff_3v6_m40C": 0.0}[corner],
                          "stray_kick_mv": {"tt_3v3_27C": 12.0, "ff_3v6_m40C": 30.0}[corner]} for corner in corners},
        "overshoot": {(corner, mode): {"overshoot_pct": {"tt_3v3_27C": 4.5, "ff_3v6_m40C": 7.7}[corner] * (mode == "fast"),
                                       "source": "extracted"} for corner in corners for mode in ("fast", "slow")},
    }
    found = datasheet.kick_findings(sheet, {corner: change[corner] for corner in corners},
                                    {corner: change[corner] for corner in corners})
    assert found["stray_longest"] == "0.2 ns (tt_3v3_27C)"
    for corner in corners:
        sheet["port"][corner]["stray_ns"] = 0.0
    assert datasheet.kick_findings(sheet, {corner: change[corner] for corner in corners},
                                   {corner: change[corner] for corner in corners})["stray_longest"] == "0 ns at every corner"
    assert found["stray_kick"] == "30 mV (ff_3v6_m40C)"
    assert found["new_input_corners"] == "tt_3v3_27C of the 2 corners"
    assert found["pad_excursion"] == "40 mV, above 1.10 V (ff_3v6_m40C)"
    found = datasheet.overshoot_values(sheet)
    assert (found["overshoot_least"], found["overshoot_most"]) == ("4.50% (tt_3v3_27C)", "7.70% (ff_3v6_m40C)")


@pytest.mark.parametrize("reverse", [False, True], ids=["csv order", "reversed"])
def test_row_by_corner(reverse):
    datasheet = load_datasheet()
    lines = [{"row": "stray_conduction", "corner": "tt_3v3_27C", "value": 0.1},
             {"row": "stray_conduction", "corner": "tt_3v3_27C", "value": 0.3},
             {"row": "stray_conduction", "corner": "ff_3v6_m40C", "value": 0.2}]
    record = SimpleNamespace(name="daymux", configuration="signoff/daymux.toml",
                             rows={"stray_conduction": {"name": "stray_conduction", "max": 0.5}},
                             values=lines[::-1] if reverse else lines)
    found = datasheet.row_by_corner(record, "stray_conduction", ["tt_3v3_27C", "ff_3v6_m40C"])
    assert found == {"tt_3v3_27C": 0.3, "ff_3v6_m40C": 0.2}
    with pytest.raises(datasheet.Refusal, match="no stray_conduction at ss_3v0_85C"):
        datasheet.row_by_corner(record, "stray_conduction", ["tt_3v3_27C", "ss_3v0_85C"])


def test_source_from_cells(tmp_path):
    datasheet = load_datasheet()
    extracted = place(tmp_path / "extracted", "loop")
    schematic = place(tmp_path / "schematic", "loop", SCHEMATIC)
    mentioned = place(tmp_path / "mentioned", "loop", "* the core, extracted by Magic once\n.subckt core a\n.ends\n")
    assert datasheet.netlist_source(extracted) == "extracted"
    assert datasheet.netlist_source(schematic) == "schematic"
    assert datasheet.netlist_source(mentioned) == "schematic"
    every = "".join(f"* {block}, extracted by Magic\n.subckt {block} a\n.ends\n" for block in ("core", "mux4", "bias", "padnet"))
    decoder = "* decoder\n.subckt decoder a\n.ends\n"
    assert datasheet.netlist_source(place(tmp_path / "every", "port", every + decoder)) == "extracted"
    partly = every.replace("* bias, extracted by Magic", "* bias")
    assert datasheet.netlist_source(place(tmp_path / "partly", "port", partly + decoder)) == "partly extracted"
    with pytest.raises(datasheet.Refusal, match="netlist is unknown"):
        datasheet.netlist_source(tmp_path)


# REFUSALS

def edit_json(path, change):
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))


def set_verdict(verdict):
    return lambda records: edit_json(records / "daymux" / "report.json", lambda data: data.update(verdict=verdict))


def edit_text(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new))


def drop_pending(data):
    for item in data["checks"]["spec"]["items"]:
        item.pop("pending", None)


def remove(*parts):
    def change(records):
        path = records.joinpath(*parts)
        if path.is_dir():
            shutil.rmtree(path)
        else:
            path.unlink()
    return change


def replace(old, new, *parts):
    return lambda records: edit_text(records.joinpath(*parts), old, new)


def params(corner):
    return ("daymux", "spec", "model", corner, f"{corner}.params")


FLOW_LOG = ("daymux", "spec", "flow", "tt_3v3_27C", "command.log")


REFUSALS = {
    "missing report": (remove("daymux", "report.json"), "no sign-off record"),
    "missing values": (remove("core", "spec", "values.csv"), "no sign-off record"),
    "fail": (set_verdict("FAIL"), "SIGNOFF FAIL"),
    "error": (set_verdict("ERROR"), "SIGNOFF ERROR"),
    "partial verdict": (set_verdict("PARTIAL"), "SIGNOFF PARTIAL"),
    "not run": (lambda records: edit_json(records / "core" / "report.json", lambda data: data.update(not_run=["drc"])),
                "partial run"),
    "fail not pending": (lambda records: edit_json(records / "daymux" / "report.json", drop_pending), "not pending"),
    "missing model folder": (remove("daymux", "spec", "model", "ss_3v0_85C"), "spec/model/ss_3v0_85C"),
    "missing loop corner": (remove("daymux", "spec", "loop", "ff_3v6_m40C_mode_0"), "run folder missing"),
    "missing wake file": (remove("daymux", "spec", "wake", "tt_3v3_27C_mode_0", "wake.dat"), "file not found"),
    "missing cells": (remove("daymux", "spec", "closed_loop", "ss_3v0_85C_mode_1", "cells.spice"), "netlist is unknown"),
    "missing parameter": (replace("rsil = 100\n", "", *params("tt_3v3_27C")), "missing rsil"),
    "garbled parameter": (replace("p2_slow = 15e6", "p2_slow = 15 MHz", *params("ff_3v6_85C")), "is not 'name = number'"),
    "zero parameter": (replace("cc_slow = 1.5e-12", "cc_slow = 0", *params("ss_3v0_m40C")), "cc_slow must be positive"),
    "missing slow agreement": (replace("settle_error_slow_pct = 2.5\n", "", "daymux", "spec", "model", "tt_3v3_27C",
                                      "command.log"), "no settle_error_slow_pct"),
    "missing q2": (replace("q2_slow = 0.95\n", "", *params("ss_3v0_85C")), "missing q2_slow"),
    "missing windup bound": (replace("vwind_fast = 0.1062\n", "", *params("ff_3v6_m40C")), "missing vwind_fast"),
    "missing delay": (replace("tsel = 52.4e-9\n", "", *params("tt_3v3_27C")), "missing tsel"),
    "missing nodal roots": (remove("daymux", "spec", "model", "ff_3v6_m40C", "nodal_slow.csv"),
                            "no poles and zeros of the nodal model"),
    "garbled nodal root": (replace("pole,8e+07,0.5,left", "pole,8e+07,0.5,up", "daymux", "spec", "model",
                                   "tt_3v3_27C", "nodal_fast.csv"), "line 5 is not kind"),
    "missing nodal figure": (replace("nodal_slow_pm_deg = 80\n", "", "daymux", "spec", "model", "ss_3v0_m40C",
                                     "command.log"), "no nodal_slow_pm_deg"),
    "worst differs": (replace("ss_3v0_85C mode=1,14.3407", "ss_3v0_85C mode=1,14.2", "daymux", "spec", "values.csv"),
                      "is not report.json's"),
    "agreement differs": (replace("model_agreement,ss_3v0_m40C,6.1", "model_agreement,ss_3v0_m40C,6.2",
                                  "daymux", "spec", "values.csv"), "command.log"),
    "unknown row": (replace("amp_phase_margin,tt_3v3_27C", "amp_margin,tt_3v3_27C", "core", "spec", "values.csv"),
                    "not in signoff/core.toml"),
    "row without result": (lambda records: (
        edit_json(records / "daymux" / "report.json", lambda data: data["checks"]["spec"]["items"].pop()),
        replace("lu_b,tt_3v3_27C,9,um,schematic\n", "", "daymux", "spec", "values.csv")(records)),
        "row lu_b of signoff/daymux.toml has no result in the record"),
    "missing stray kick": (replace("stray_kick_mv = 28.7", "stray_kick = 28.7", "daymux", "spec", "port", "ss_3v0_85C",
                                   "post.log"), "no stray_kick_mv printed"),
    "missing stray row at a corner": (replace("stray_conduction,ss_3v0_85C,0,ns,schematic\n", "", "daymux", "spec",
                                              "values.csv"), "no stray_conduction at ss_3v0_85C"),
    "missing fast overshoot": (remove("daymux", "spec", "step", "ff_3v6_85C_mode_1", "post.log"), "no run.log or post.log"),
    "garbled overshoot": (replace("overshoot_pct = 0.85", "overshoot_pct = 0.85%", "daymux", "spec", "step",
                                  "ss_3v0_85C_mode_1", "post.log"), "no overshoot_pct printed"),
    "missing channel error": (replace("channel_error_pct = 9.2\n", "", "daymux", "spec", "model", "ss_3v0_m40C",
                                      "command.log"), "no channel_error_pct"),
    "missing load error": (replace("load_error_30pf_pct = 6.4\n", "", "daymux", "spec", "model", "ff_3v6_85C",
                                   "command.log"), "no load_error_30pf_pct"),
    "channel error differs": (replace("model_channel_change,ff_3v6_m40C,6.3", "model_channel_change,ff_3v6_m40C,6.4",
                                      "daymux", "spec", "values.csv"), "model_channel_change at ff_3v6_m40C"),
    "flow corner missing": (replace("# worst setup at slow, worst hold at fast\n", "", *FLOW_LOG),
                            "the flow names no corner"),
    "flow corner differs": (replace("worst hold at fast", "worst hold at slow", *FLOW_LOG),
                            "hold slack 0.2738 ns at slow, flow_hold_slack reads 0.1155 ns"),
    "flow log missing": (remove(*FLOW_LOG), "the flow's corner is unknown"),
    "missing block record": (remove("padnet", "report.json"), "no sign-off record of signoff/padnet.toml"),
    "block without wiring": (lambda records: edit_json(records / "mux4" / "report.json",
                                                       lambda data: data["figures"].pop("mux4.wiring_fF")),
                             "no figure mux4.wiring_fF"),
}


@pytest.mark.parametrize("case", list(REFUSALS))
def test_refuses(record, tmp_path, case):
    change, reason = REFUSALS[case]
    change(record)
    out = tmp_path / "out"
    result = run_datasheet(record, out)
    assert result.returncode != 0
    lines = result.stderr.strip().splitlines()
    assert len(lines) == 1, result.stderr
    assert reason in lines[0], lines[0]
    assert not (out / "datasheet.md").exists()


def test_refuses_configuration_without_row(record, tmp_path):
    project = tmp_path / "project"
    shutil.copytree(SHEET / "signoff", project / "signoff")
    edit_text(project / "signoff" / "daymux.toml", 'name = "supply_off_low_high"', 'name = "supply_off_pins_low"')
    command = [sys.executable, str(SCRIPT), "--records", str(record), "--out", str(tmp_path / "out"),
               "--project", str(project)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, timeout=120)
    assert result.returncode != 0
    assert "signoff/daymux.toml: no row supply_off_low_high" in result.stderr
    assert not (tmp_path / "out").exists()


def test_refuses_table_without_model_parameter(record, tmp_path, monkeypatch):
    module = load_datasheet()
    sheet = module.collect(record, SHEET)
    monkeypatch.setattr(module, "FITTED_PARAMETERS", module.FITTED_PARAMETERS + ("gwind",))
    with pytest.raises(module.Refusal, match="the fitted-parameter table leaves out gwind"):
        module.render(sheet, tmp_path / "out")
    assert not (tmp_path / "out" / "datasheet.md").exists()


def test_refuses_design_run(tmp_path):
    result = run_datasheet(ROOT / "build" / "sim" / "port", tmp_path / "out")
    assert result.returncode != 0
    assert "a design run under build/sim" in result.stderr
    assert not (tmp_path / "out").exists()


# TEMPLATE

TEMPLATE_NOTE = "<!-- doc/datasheet.md is generated from this template. -->\n"


def test_fill_template():
    module = load_datasheet()
    text = module.fill(TEMPLATE_NOTE + "Rise {rise}.\n\n{table}\n", {"rise": "60 ns", "table": ["| a |", "|---|"]})
    assert text == "Rise 60 ns.\n\n| a |\n|---|\n"


@pytest.mark.parametrize("template, values, message", [
    (TEMPLATE_NOTE + "Rise {rise} and fall {fall}.\n", {"rise": "60 ns"}, "no value for {fall}"),
    (TEMPLATE_NOTE + "Rise {rise}.\n", {"rise": "60 ns", "fall": "70 ns"}, "no placeholder for fall"),
    ("Rise {rise}.\n", {"rise": "60 ns"}, "the first line is not the note"),
], ids=["placeholder without value", "value without placeholder", "no note"])
def test_fill_refuses(template, values, message):
    module = load_datasheet()
    with pytest.raises(module.Refusal, match=message):
        module.fill(template, values)


def test_template_names_its_generator():
    first = (ROOT / "doc" / "datasheet.md.in").read_text().splitlines()[0]
    assert first.startswith("<!--") and "generated from this template" in first and "doc/datasheet.py" in first
