import csv
import importlib.util
import json
import shutil
import subprocess
import sys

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
}
EXTRACTED = "* The cells of bench {bench}\n* core, extracted by Magic\n.subckt core inp inn out vbp x g a vdd vss\n.ends\n"
SCHEMATIC = "* The cells of bench {bench}\n* core\n.subckt core inp inn out vbp x g a vdd vss\n.ends\n"
SETTLE_ERROR = {"tt_3v3_27C": "4.2", "ss_3v0_m40C": "6.1", "ss_3v0_85C": "8.7", "ff_3v6_m40C": "3.3", "ff_3v6_85C": "5"}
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
    for name in ("daymux", "core"):
        (records / name / "spec").mkdir(parents=True)
        shutil.copy(SHEET / f"{name}_report.json", records / name / "report.json")
        lines = (SHEET / f"{name}_values.csv").read_text().splitlines()
        body = lines[1:][::-1] if reverse else lines[1:]
        (records / name / "spec" / "values.csv").write_text("\n".join([lines[0]] + body) + "\n")

    # row folders, with the closed-loop runs on the schematic
    for name in ("daymux", "core"):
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
        port_record(place(spec / "port" / corner, "port") / "port.dat")
        model = place(spec / "model" / corner, "model")
        shutil.copy(SHEET / "model.params", model / f"{corner}.params")
        for file_name in ("dc_fast.dat", "dc_slow.dat", "step_model.dat", "nodal_fast.csv", "nodal_slow.csv"):
            shutil.copy(SHEET / file_name, model / file_name)
        log = (SHEET / "model_command.txt").read_text()
        (model / "command.log").write_text(log.replace("= 4.2", f"= {SETTLE_ERROR[corner]}"))
        shutil.copy(CASES / "rc_step.dat", model / "step_transistor.dat")
    for mode in (0, 1):
        shutil.copy(CASES / "rc_step.dat", place(spec / "step" / f"tt_3v3_27C_mode_{mode}", "step") / "step.dat")
        wake_record(place(spec / "wake" / f"tt_3v3_27C_mode_{mode}", "wake") / "wake.dat")
    return records


def run_datasheet(records, out):
    command = [sys.executable, str(SCRIPT), "--records", str(records), "--out", str(out)]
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
    " | at least 0 ns | none |  |  | not built, pending |",
    "- `settle_fall` (unmet, pending): a stand-in miss with its own reason",
    "- `flow_setup_slack` (not built, pending): the flow script is not written yet",
    " | at least 55 deg | 84.43 deg | ff_3v6_m40C mode=1 | extracted | met |",
    "| tt_3v3_27C | fast | 39.9 dB | 8.99 MHz | 61.6 deg |",
    "| fast | 69.1 ns | 69.1 ns | 0.00 % | 0.156 us |",
    "| tt_3v3_27C | fast | 1.50 mV | 1.50 mV | 1.50 mV |",
    "| tt_3v3_27C | slow | 0.75 mV | -1.00 mV | 2.00 mV |",
    # the -50 mV triangle 4 ns wide on in1 draws 0.1 V ns through 1 kohm, 0.1 pC out of the input
    "| tt_3v3_27C | 0.100 pC out of in1, channel 0 to 1, fast mode | -50 mV on in1, channel 0 to 1, fast mode"
    " | 30 mV below 0.30 V, channel 0 to 1, fast mode | extracted |",
    # nodal model: 50 and 50.5 Hz and 24 and 24.5 MHz lie within 5% and are doublets, a pole at
    # 40 MHz and a zero at 41 MHz in the right half-plane are not, and 5 GHz lies above the band;
    # p1 is the first pole outside a doublet
    "| tt_3v3_27C | fast | 40.2 dB | 39.9 dB | 9.1 MHz | 8.99 MHz | 60.5 deg | 61.6 deg |",
    "| tt_3v3_27C | fast | 50 Hz (d), 10 kHz, 24 MHz (d), 80 MHz (Q 0.50) | 50.5 Hz (d), 24.5 MHz (d), 66 MHz, 500 MHz RHP |",
    "| tt_3v3_27C | slow | 2 kHz, 21 MHz (Q 0.93), 40 MHz | 14 MHz, 41 MHz RHP |",
    "| tt_3v3_27C | fast | 0.8 pF | 70 MHz | 80 MHz (Q 0.50) | 66 MHz |",
    "| tt_3v3_27C | fast | 7.96 MHz | 31.8 MHz | 9.1 MHz | 8.99 MHz | 4.24 kHz | 17 kHz | 10 kHz | 41.1 MHz | 66 MHz"
    " | 94.7 MHz | 42.1 MHz | 80 MHz (Q 0.50) | 75.8 MHz |",
    "| tt_3v3_27C | 4.2 % | 2.5 % | extracted |",
    "| ss_3v0_85C | 8.7 % | 2.5 % | extracted |",
    "| tt_3v3_27C | fast | 66.0 | 10 | 45 | 0.60 | 80 |",
    "| tt_3v3_27C | slow | 68.0 | 2 | 15 | 0.95 | 40 |",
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
    order = ["`bandwidth_fast`", "`phase_margin_slow`", "`settle_fall`", "`offset`", "`bandwidth_fast_stretch`",
             "`model_agreement`", "`flow_setup_slack`"]
    assert [text.index(f"| {name} ") for name in order] == sorted(text.index(f"| {name} ") for name in order)
    for name in ("loop", "step", "wake", "dc", "kick", "model"):
        size = (out / f"datasheet_{name}.png").stat().st_size
        assert 10e3 < size < 150e3, (name, size)
        assert f"(datasheet_{name}.png)" in text


def test_source_from_cells(tmp_path):
    datasheet = load_datasheet()
    extracted = place(tmp_path / "extracted", "loop")
    schematic = place(tmp_path / "schematic", "loop", SCHEMATIC)
    mentioned = place(tmp_path / "mentioned", "loop", "* the core, extracted by Magic once\n.subckt core a\n.ends\n")
    assert datasheet.netlist_source(extracted) == "extracted"
    assert datasheet.netlist_source(schematic) == "schematic"
    assert datasheet.netlist_source(mentioned) == "schematic"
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


def test_refuses_design_run(tmp_path):
    result = run_datasheet(ROOT / "build" / "sim" / "port", tmp_path / "out")
    assert result.returncode != 0
    assert "a design run under build/sim" in result.stderr
    assert not (tmp_path / "out").exists()
