import argparse
import csv
import json
import math
import os
import re
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "measure"))
sys.path.insert(0, str(ROOT / "model"))

import loopgain  # noqa: E402
import port  # noqa: E402
import settling  # noqa: E402
import params  # noqa: E402
import wrdata  # noqa: E402
from wrdata import MeasureError  # noqa: E402

BLOCKS = ("core", "mux4", "bias", "padnet")  # the drawn blocks, each with a configuration of its own
CONFIGURATIONS = {"daymux": "signoff/daymux.toml", **{block: f"signoff/{block}.toml" for block in BLOCKS}}
TEMPLATE = Path(__file__).resolve().parent / "datasheet.md.in"
PLACEHOLDER = re.compile(r"\{([a-z][a-z0-9_]*)\}")
TYPICAL = "tt_3v3_27C"
PLOT_CORNERS = ("tt_3v3_27C", "ss_3v0_85C", "ff_3v6_m40C")
MODES = (("fast", 1), ("slow", 0))
LEVEL = "1p0"
INPUT_RANGE = (0.3, 1.5)  # V
EXTRACTED = re.compile(r"^\* (\w+), extracted by Magic$")
CELL_HEADER = re.compile(r"^\* (\w+)$")
NUMBER = r"[-+]?(?:\d+(?:\.\d*)?|\.\d+)(?:[eE][-+]?\d+)?"
FIGURE = re.compile(rf"^([a-z][a-z0-9_]*) = ({NUMBER})$")
LOGGED = re.compile(rf"^([a-z][a-z0-9_]*)\s*=\s*({NUMBER})(?:\s|$)")  # ngspice's measures add at= or from= to=
FLOW_CORNER = re.compile(rf"^# (\w+) setup ({NUMBER}) ns, hold ({NUMBER}) ns$")
FLOW_WORST = re.compile(r"^# worst setup at (\w+), worst hold at (\w+)$")
LIMIT_TEXT = re.compile(r"\((at least (?P<min>[-+0-9.eE]+))?(, )?(at most (?P<max>[-+0-9.eE]+))?\)")

SMALL_SIGNAL = ("gm1", "gm2", "gmp", "r1", "r2", "c1", "ca", "cl", "cc")  # of the core, each mode
MODE_PARAMETERS = params.MODE_PARAMETERS + SMALL_SIGNAL
SHARED_PARAMETERS = params.SHARED_PARAMETERS
FITTED_PARAMETERS = params.MODE_PARAMETERS + params.SHARED_PARAMETERS  # a model card's, without the mode
FITTED_COLUMNS = (  # the fitted-parameter table: parameter, heading, value as printed
    ("a0", "a0 (dB)", lambda value: f"{20 * math.log10(value):.1f}"),
    ("p1", "p1 (kHz)", lambda value: scaled(value, 1e-3)),
    ("p2", "p2 (MHz)", lambda value: scaled(value, 1e-6)),
    ("q2", "q2", lambda value: f"{value:.2f}"),
    ("z1", "z1 (MHz)", lambda value: scaled(value, 1e-6)),
    ("sr_up", "slew up (V/us)", lambda value: scaled(value, 1e-6)),
    ("sr_down", "slew down (V/us)", lambda value: scaled(value, 1e-6)),
    ("swing_low", "swing low (V)", lambda value: f"{value:.3f}"),
    ("swing_high", "swing high (V)", lambda value: f"{value:.3f}"),
    ("vos", "vos (mV)", lambda value: f"{value * 1e3:.2f}"),
    ("tau_wake", "tau_wake (ns)", lambda value: scaled(value, 1e9)),
    ("tau_off", "tau_off (ns)", lambda value: scaled(value, 1e9)),
    ("vwind", "vwind (mV)", lambda value: f"{value * 1e3:.1f}"),
    ("rsil", "rsil (ohm)", lambda value: f"{value:.1f}"),
    ("rpd", "rpd (ohm)", lambda value: f"{value:.1f}"),
    ("tsel", "tsel (ns)", lambda value: f"{value * 1e9:.1f}"),
    ("cout", "cout (pF)", lambda value: f"{value * 1e12:.3f}"),
    ("cfit", "cfit (pF)", lambda value: f"{value * 1e12:.3g}"),
)
POSITIVE = ("a0", "p1", "p2", "q2", "z1", "gm1", "gm2", "gmp", "r1", "r2", "c1", "ca", "cl", "cc")
COMMAND_SOURCES = {"rtl": "RTL", "flow": "routed layout", "latchup": "drawn layout"}  # benches that simulate no cell
MODEL_FILES = ("command.log", "cells.spice", "dc_fast.dat", "dc_slow.dat")
MODEL_STEP_FILES = ("step_transistor.dat", "step_model.dat")
NODAL_FIGURES = ("dc_gain_db", "ugf_mhz", "pm_deg", "cg_ff", "g_pole_mhz")
MODEL_FIGURES = ("settle_error_pct", "settle_error_slow_pct", "channel_error_pct", "load_error_10pf_pct",
                 "load_error_30pf_pct")
MODEL_ROWS = {"model_agreement": "settle_error_pct", "model_agreement_slow": "settle_error_slow_pct",
              "model_channel_change": "channel_error_pct"}  # rows that judge a figure of the model bench's log
STRAY_ROW = "stray_conduction"
REQUIRED_ROWS = (STRAY_ROW, "model_channel_change", "supply_off_low_high")
FLOW_CHECKS = {"setup_slack_ns": "setup", "hold_slack_ns": "hold"}  # flow figures timed at one of its corners
ROOTS_BAND = 1e9  # Hz, the poles and zeros listed
DOUBLET = 0.05  # a pole and a zero this close, relative, cancel in the loop gain
PLOT_DPI = 100
STEP_SPAN = {"fast": 300e-9, "slow": 1000e-9}  # s after the input edge
WAKE_SPAN = {"fast": 0.4e-6, "slow": 2e-6}  # s after en rises


class Refusal(Exception):
    pass


# RECORDS

class Record:
    def __init__(self, name, folder, report, values, project):
        self.name = name
        self.folder = folder
        self.spec = folder / "spec"
        self.report = report
        self.values = values
        self.verdict = report["verdict"]
        self.configuration = CONFIGURATIONS[name]
        self.rows, self.corners, self.benches = load_configuration(project, self.configuration)

    def run(self, where=None, bench=None):
        """How a figure names its run: configuration, verdict, corner and mode, bench."""
        parts = [f"{self.configuration} (SIGNOFF {self.verdict})"]
        if bench:
            parts.append(f"bench {bench}")
        if where:
            parts.append(where)
        return ", ".join(parts)


def parse_where(where):
    """Corner, ordered row settings and whether samples were drawn, from a values.csv place."""
    head, _, tail = where.partition(",")
    tokens = head.split()
    if not tokens:
        raise Refusal(f"empty place in values.csv: {where!r}")
    settings = []
    for token in tokens[1:]:
        key, equals, value = token.partition("=")
        if not equals or not key or not value:
            raise Refusal(f"unread setting {token!r} in values.csv place {where!r}")
        settings.append((key, value))
    return tokens[0], settings, "samples" in tail


def read_values(path):
    rows = []
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        needed = ("row", "where", "value", "unit", "netlist")
        if reader.fieldnames is None or any(name not in reader.fieldnames for name in needed):
            raise Refusal(f"{path}: header is not {','.join(needed)}")
        for number, line in enumerate(reader, start=2):
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise Refusal(f"{path}: line {number} holds no number") from None
            if not math.isfinite(value):
                raise Refusal(f"{path}: line {number} holds a non-finite value")
            corner, settings, sampled = parse_where(line["where"])
            rows.append({
                "row": line["row"], "where": line["where"], "value": value, "unit": line["unit"],
                "netlist": line["netlist"], "corner": corner, "settings": settings, "sampled": sampled,
            })
    return rows


def load_record(records, name, project):
    folder = records / name
    report_path = folder / "report.json"
    values_path = folder / "spec" / "values.csv"
    for path in (report_path, values_path):
        if not path.is_file():
            raise Refusal(f"{path}: no sign-off record of {CONFIGURATIONS[name]} (make test writes it)")
    try:
        report = json.loads(report_path.read_text())
    except json.JSONDecodeError as error:
        raise Refusal(f"{report_path}: unreadable ({error.msg} at line {error.lineno})") from None
    for key in ("name", "verdict", "not_run", "checks", "figures"):
        if key not in report:
            raise Refusal(f"{report_path}: no '{key}'")
    if report["name"] != name:
        raise Refusal(f"{report_path}: record of {report['name']!r}, not {name!r}")

    # only a whole run that passed or is open on pending items
    verdict = report["verdict"]
    if verdict == "PARTIAL":
        raise Refusal(f"{report_path}: SIGNOFF PARTIAL, a run with checks left out")
    if verdict not in ("PASS", "OPEN"):
        raise Refusal(f"{report_path}: SIGNOFF {verdict}, not a signed-off or open record")
    if report["not_run"]:
        raise Refusal(f"{report_path}: partial run, not run: {', '.join(map(str, report['not_run']))}")
    checks = report["checks"]
    if not isinstance(checks, dict) or "spec" not in checks:
        raise Refusal(f"{report_path}: no spec check")
    for check_name, check in checks.items():
        items = check.get("items") if isinstance(check, dict) else None
        if not isinstance(items, list) or not all(
            isinstance(item, dict) and all(isinstance(item.get(key), str) for key in ("name", "status", "text"))
            for item in items
        ):
            raise Refusal(f"{report_path}: check {check_name} has unread items")
        for item in items:
            if item["status"] == "fail" and not item.get("pending"):
                raise Refusal(f"{report_path}: {check_name}:{item['name']} failed and is not pending")

    return Record(name, folder, report, read_values(values_path), project)


# CONFIGURATION

def load_configuration(project, path, seen=None):
    """Rows, corners and benches of a configuration, with its includes, read as the sign-off reads
    them from the project's root."""
    seen = seen or set()
    path = (project / path).resolve()
    if path in seen:
        raise Refusal(f"{path}: included twice")
    seen.add(path)
    if not path.is_file():
        raise Refusal(f"{path}: no configuration")
    with open(path, "rb") as handle:
        try:
            data = tomllib.load(handle)
        except tomllib.TOMLDecodeError as error:
            raise Refusal(f"{path}: {error}") from None
    rows, corners, benches = {}, [], {}
    includes = data.get("include", [])
    for included in [includes] if isinstance(includes, str) else includes:
        inner_rows, inner_corners, inner_benches = load_configuration(project, included, seen)
        rows.update(inner_rows)
        corners += inner_corners
        benches.update(inner_benches)
    for row in data.get("spec", []):
        if row["name"] in rows:
            raise Refusal(f"{path}: row {row['name']} defined twice")
        rows[row["name"]] = row
    for bench in data.get("bench", []):
        if bench["name"] in benches:
            raise Refusal(f"{path}: bench {bench['name']} defined twice")
        benches[bench["name"]] = bench
    corners += data.get("corner", [])
    return rows, corners, benches


def read_pending(path):
    pending = {}
    if not path.is_file():
        return pending
    for line in path.read_text().splitlines():
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        pending[key] = reason.strip()
    return pending


# SOURCES

def netlist_source(folder):
    """extracted, partly extracted or schematic, from the cells that the run simulated.

    A run is extracted when every drawn block among its cells ran from its extraction.
    """
    path = folder / "cells.spice"
    if not path.is_file():
        raise Refusal(f"{path}: missing, so the run's netlist is unknown")
    lines = [line.strip() for line in path.read_text(errors="replace").splitlines()]
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise Refusal(f"{path}: no subcircuit, so the run's netlist is unknown")
    extracted = {match.group(1) for line in lines if (match := EXTRACTED.match(line))}
    schematic = {match.group(1) for line in lines if (match := CELL_HEADER.match(line))}
    drawn_schematic = schematic & set(BLOCKS)
    if extracted and not drawn_schematic:
        return "extracted"
    if extracted:
        return "partly extracted"
    return "schematic"


def row_folders(record, bench, line):
    name = line["corner"] + "".join(f"_{key}_{value}" for key, value in line["settings"])
    base = record.spec / bench
    if line["sampled"]:
        folders = sorted(base.glob(name + "_sample_*"))
    else:
        folders = [base / name] if (base / name).is_dir() else []
    if not folders:
        raise Refusal(f"{base / name}: run folder missing for {line['row']} at {line['where']}")
    return folders


def row_source(record, bench, lines):
    if bench in COMMAND_SOURCES:
        return COMMAND_SOURCES[bench]
    sources = sorted({netlist_source(folder) for line in lines for folder in row_folders(record, bench, line)})
    text = " and ".join(sources)
    return f"model against {text}" if bench == "model" else text


def flow_corners(folder):
    """The flow's slack at each of its corners, and the corners that its report names as worst."""
    path = folder / "command.log"
    if not path.is_file():
        raise Refusal(f"{path}: missing, so the flow's corner is unknown")
    slack, worst = {}, None
    for line in path.read_text(errors="replace").splitlines():
        if match := FLOW_CORNER.match(line.strip()):
            slack[match.group(1)] = {"setup": float(match.group(2)), "hold": float(match.group(3))}
        elif match := FLOW_WORST.match(line.strip()):
            worst = {"setup": match.group(1), "hold": match.group(2)}
    if worst is None:
        raise Refusal(f"{path}: the flow names no corner of its worst setup and hold")
    for check, corner in worst.items():
        if corner not in slack:
            raise Refusal(f"{path}: the worst {check} is at {corner}, whose slack the flow does not print")
    return slack, worst


def condition(record, row, worst):
    """Where a row's worst value was found. A bench that no corner bears on gives its own condition."""
    bench, _, figure = row["figure"].partition(".")
    if not record.benches.get(bench, {}).get("no_corners"):
        return worst["where"]
    if bench != "flow" or figure not in FLOW_CHECKS:
        return "no corner"

    # the slack of the flow's own corner that its report names
    folders = row_folders(record, bench, worst)
    if len(folders) != 1:
        raise Refusal(f"{record.spec / bench}: {len(folders)} run folders for {row['name']} at {worst['where']}")
    folder = folders[0]
    slack, corners = flow_corners(folder)
    check = FLOW_CHECKS[figure]
    corner = corners[check]
    if not math.isclose(slack[corner][check], worst["value"], rel_tol=0, abs_tol=1e-4):
        raise Refusal(f"{folder / 'command.log'}: {check} slack {slack[corner][check]:g} ns at {corner}, "
                      f"{row['name']} reads {worst['value']:g} ns")
    return f"{corner} corner of the flow"


# RESULTS

def margin(value, row):
    result = math.inf
    if "min" in row:
        result = min(result, value - row["min"])
    if "max" in row:
        result = min(result, row["max"] - value)
    return result


def limit_text(row, unit):
    suffix = f" {unit}" if unit else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{suffix}"
    if "min" in row:
        return f"at least {row['min']:g}{suffix}"
    return f"at most {row['max']:g}{suffix}"


def check_item_limit(record, item, row):
    match = LIMIT_TEXT.search(item.get("text", ""))
    if not match or not (match.group("min") or match.group("max")):
        return
    for key in ("min", "max"):
        recorded = match.group(key)
        if (recorded is None) != (key not in row) or (recorded is not None and float(recorded) != float(row[key])):
            raise Refusal(f"{record.name}: the limit of {row['name']} in the record differs from {record.configuration}")


def lines_by_row(record):
    found = {}
    for line in record.values:
        if line["row"] not in record.rows:
            raise Refusal(f"{record.name}: row {line['row']} of values.csv is not in {record.configuration}")
        found.setdefault(line["row"], []).append(line)
    return found


def results(record, pending):
    rows = record.rows
    items = {item["name"]: item for item in record.report["checks"]["spec"]["items"] if item["name"] in rows}
    measured = lines_by_row(record)
    absent = [name for name, row in rows.items()
              if not row.get("stretch") and name not in measured and name not in items]
    if absent:
        raise Refusal(f"{record.name}: row {', '.join(absent)} of {record.configuration} has no result in the record")

    table = []
    for name in [name for name in rows if name in measured or name in items]:
        row = rows[name]
        if "min" not in row and "max" not in row:
            raise Refusal(f"{record.configuration}: row {name} has no limit")
        lines = measured.get(name, [])
        item = items.get(name)
        stretch = bool(row.get("stretch"))
        unit = lines[0]["unit"] if lines else row.get("unit", "")
        entry = {"name": name, "about": row.get("about", ""), "limit": limit_text(row, unit), "stretch": stretch,
                 "worst": None, "where": "", "source": "", "reason": ""}

        if lines:
            worst = min(lines, key=lambda line: margin(line["value"], row))
            recorded = record.report["figures"].get(f"spec.{name}")
            if recorded is None or not math.isclose(recorded, worst["value"], rel_tol=1e-9, abs_tol=1e-12):
                raise Refusal(
                    f"{record.name}: worst {name} in values.csv ({worst['value']:g}) is not report.json's ({recorded})"
                )
            entry["worst"] = f"{worst['value']:.4g}" + (f" {unit}" if unit else "")
            entry["where"] = condition(record, row, worst)
            entry["source"] = row_source(record, row["figure"].split(".")[0], lines)

        if item is not None:
            check_item_limit(record, item, row)
            if item["status"] == "pass":
                if not lines:
                    raise Refusal(f"{record.name}: {name} passed with no value in values.csv")
                entry["status"] = "met"
            elif item["status"] == "fail":
                entry["status"] = "unmet, pending" if lines else "not built, pending"
                entry["reason"] = item["pending"]
            else:
                raise Refusal(f"{record.name}: {name} has status {item['status']!r}")
        elif stretch and not lines:
            entry["status"] = "not measured, stretch"
            entry["reason"] = pending.get(name, "not on the pending list")
        elif stretch:
            entry["status"] = "met, stretch" if margin(worst["value"], row) >= 0 else "missed, stretch"
            if entry["status"] == "missed, stretch":
                entry["reason"] = pending.get(name, "not on the pending list")
        else:
            raise Refusal(f"{record.name}: {name} has values but no verdict in report.json")
        table.append(entry)
    return table


def other_checks(record):
    result = []
    for name, check in record.report["checks"].items():
        if name == "spec" or check.get("status") == "n/a":
            continue
        texts = [f"{item['name']}: {item['text']}" for item in check.get("items", [])]
        result.append((name, check.get("status", ""), "; ".join(texts)))
    for item in record.report["checks"]["spec"]["items"]:
        if item["name"] == "corners":
            result.append(("spec corners", item["status"], item["text"]))
    return result


# WAVEFORMS

def read_table(path, *columns):
    try:
        table = wrdata.read(path)
        table.require(*columns)
    except MeasureError as error:
        raise Refusal(f"{path.parent}: {error}") from None
    return table


def bench_folder(record, bench, corner, mode=None):
    folder = record.spec / bench / (corner if mode is None else f"{corner}_mode_{mode}")
    if not folder.is_dir():
        raise Refusal(f"{folder}: run folder missing")
    return folder


def loop_runs(record, corners):
    result = {}
    for corner in corners:
        for mode_name, mode in MODES:
            folder = bench_folder(record, "loop", corner, mode)
            voltage = read_table(folder / f"loop_v_{LEVEL}.dat", "vinn", "iprobe")
            current = read_table(folder / f"loop_i_{LEVEL}.dat", "vinn", "iprobe")
            try:
                frequency, gain = loopgain.loop_gain(voltage, current)
                found = loopgain.margins(frequency, gain)
            except MeasureError as error:
                raise Refusal(f"{folder}: {error}") from None
            result[corner, mode_name] = {
                "frequency": frequency, "gain": gain, "margins": found, "source": netlist_source(folder),
            }
    return result


def transient_runs(record, bench, file_name, columns):
    result = {}
    for mode_name, mode in MODES:
        folder = bench_folder(record, bench, TYPICAL, mode)
        table = read_table(folder / file_name, *columns)
        try:
            if bench == "step":
                figures, _ = settling.step_figures(table)
                edges = settling.edges(table["time"], table["src"], "src")
            else:
                figures, _ = settling.wake_figures(table)
                edges = [edge for edge in settling.edges(table["time"], table["en"], "en") if edge.rising]
        except MeasureError as error:
            raise Refusal(f"{folder}: {error}") from None
        result[mode_name] = {"table": table, "figures": figures, "edges": edges, "source": netlist_source(folder)}
    return result


def port_runs(record, corners):
    result = {}
    for corner in corners:
        folder = bench_folder(record, "port", corner)
        table = read_table(folder / "port.dat", *port.COLUMNS)
        try:
            changes = port.kicks(table)
            moved = port.charges(table)
        except MeasureError as error:
            raise Refusal(f"{folder}: {error}") from None
        result[corner] = {"table": table, "changes": changes, "charges": moved, "source": netlist_source(folder),
                          "stray_kick_mv": read_logged(folder, ("stray_kick_mv",))["stray_kick_mv"]}
    stray = row_by_corner(record, STRAY_ROW, corners)
    for corner in corners:
        result[corner]["stray_ns"] = stray[corner]
    return result


def overshoot_runs(record, corners):
    """The step's overshoot in percent at each corner and mode, as the step bench printed it."""
    result = {}
    for corner in corners:
        for mode_name, mode in MODES:
            folder = bench_folder(record, "step", corner, mode)
            result[corner, mode_name] = {"overshoot_pct": read_logged(folder, ("overshoot_pct",))["overshoot_pct"],
                                         "source": netlist_source(folder)}
    return result


# MODEL

def read_parameters(path):
    if not path.is_file():
        raise Refusal(f"{path}: no fitted parameters")
    values = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        text = line.split("#", 1)[0].strip()
        if not text:
            continue
        match = re.fullmatch(r"([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)", text)
        try:
            value = float(match.group(2)) if match else None
        except ValueError:
            value = None
        if value is None or not math.isfinite(value):
            raise Refusal(f"{path}: line {number} is not 'name = number'")
        if match.group(1) in values:
            raise Refusal(f"{path}: {match.group(1)} given twice")
        values[match.group(1)] = value
    needed = [f"{name}_{mode}" for mode, _ in MODES for name in MODE_PARAMETERS] + list(SHARED_PARAMETERS)
    missing = [name for name in needed if name not in values]
    if missing:
        raise Refusal(f"{path}: missing {', '.join(missing)}")
    negative = [f"{name}_{mode}" for mode, _ in MODES for name in POSITIVE if values[f"{name}_{mode}"] <= 0]
    negative += ["rsil"] if values["rsil"] <= 0 else []
    if negative:
        raise Refusal(f"{path}: {', '.join(negative)} must be positive")
    return values


def read_roots(path):
    """The nodal model's poles and zeros: kind, frequency in Hz, Q of a pair or none, half-plane."""
    if not path.is_file():
        raise Refusal(f"{path}: no poles and zeros of the nodal model")
    lines = path.read_text(errors="replace").splitlines()
    if not lines or lines[0] != "kind,frequency_hz,q,half_plane":
        raise Refusal(f"{path}: not a table of poles and zeros")
    roots = {"pole": [], "zero": []}
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split(",")
        try:
            kind, frequency, q, half = fields
            frequency = float(frequency)
            q = float(q) if q else None
        except ValueError:
            raise Refusal(f"{path}: line {number} is not kind, frequency, Q, half-plane") from None
        if kind not in roots or half not in ("left", "right") or not frequency > 0 or (q is not None and not q > 0):
            raise Refusal(f"{path}: line {number} is not kind, frequency, Q, half-plane")
        roots[kind].append((frequency, q, half == "left"))
    if not roots["pole"]:
        raise Refusal(f"{path}: no pole")
    return roots


def read_printed(path):
    figures = {}
    for line in path.read_text(errors="replace").splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def read_logged(folder, names):
    """Figures that a deck's run printed, from ngspice's log and then its post script's, which the
    sign-off reads in that order."""
    logs = [folder / name for name in ("run.log", "post.log") if (folder / name).is_file()]
    if not logs:
        raise Refusal(f"{folder}: no run.log or post.log")
    figures = {}
    for path in logs:
        found = {}
        for line in path.read_text(errors="replace").splitlines():
            match = LOGGED.match(line.strip())
            if not match or match.group(1) not in names:
                continue
            value = float(match.group(2))
            if found.get(match.group(1), value) != value:
                raise Refusal(f"{path}: {match.group(1)} printed twice with different values")
            found[match.group(1)] = value
        figures.update(found)
    missing = [name for name in names if name not in figures]
    if missing:
        raise Refusal(f"{folder}: no {', '.join(missing)} printed")
    return figures


def row_by_corner(record, name, corners):
    """A row's worst value at each corner, which must hold one."""
    if name not in record.rows:
        raise Refusal(f"{record.configuration}: no row {name}")
    row = record.rows[name]
    found = {}
    for line in lines_by_row(record).get(name, []):
        if line["corner"] not in found or margin(line["value"], row) < margin(found[line["corner"]], row):
            found[line["corner"]] = line["value"]
    missing = [corner for corner in corners if corner not in found]
    if missing:
        raise Refusal(f"{record.name}: no {name} at {', '.join(missing)} in values.csv")
    return found


def model_runs(record, corners):
    result = {}
    for corner in corners:
        folder = record.spec / "model" / corner
        if not folder.is_dir():
            raise Refusal(f"{folder}: model bench folder missing")
        for name in MODEL_FILES + (MODEL_STEP_FILES if corner == TYPICAL else ()):
            if not (folder / name).is_file():
                raise Refusal(f"{folder / name}: missing")
        printed = read_printed(folder / "command.log")
        for name in MODEL_FIGURES:
            if name not in printed:
                raise Refusal(f"{folder / 'command.log'}: no {name}")
        nodal = {}
        for mode, _ in MODES:
            names = [f"nodal_{mode}_{name}" for name in NODAL_FIGURES]
            missing = [name for name in names if name not in printed]
            if missing:
                raise Refusal(f"{folder / 'command.log'}: no {', '.join(missing)}")
            nodal[mode] = {name: printed[f"nodal_{mode}_{name}"] for name in NODAL_FIGURES}
            nodal[mode]["roots"] = read_roots(folder / f"nodal_{mode}.csv")
        run = {
            "parameters": read_parameters(folder / f"{corner}.params"),
            "nodal": nodal,
            "printed": {name: printed[name] for name in MODEL_FIGURES},
            "source": netlist_source(folder),
            "dc": {mode: read_table(folder / f"dc_{mode}.dat", "pad") for mode, _ in MODES},
        }
        for mode, table in run["dc"].items():
            sweep = table[table.scale]
            if table.scale == "pad" or np.min(sweep) > INPUT_RANGE[0] + 1e-6 or np.max(sweep) < INPUT_RANGE[1] - 1e-6:
                raise Refusal(f"{folder / f'dc_{mode}.dat'}: the sweep does not span 0.3 to 1.5 V")
        if corner == TYPICAL:
            run["step"] = {
                "transistor": read_table(folder / "step_transistor.dat", "src", "pad"),
                "model": read_table(folder / "step_model.dat", "pad"),
            }
            transistor = run["step"]["transistor"]
            try:
                run["step_edges"] = settling.edges(transistor["time"], transistor["src"], "src")
            except MeasureError as error:
                raise Refusal(f"{folder / 'step_transistor.dat'}: {error}") from None
        result[corner] = run

    # a row's figure must be the one that the bench printed
    for line in record.values:
        if line["row"] in MODEL_ROWS and line["corner"] in result:
            printed = result[line["corner"]]["printed"][MODEL_ROWS[line["row"]]]
            if not math.isclose(printed, line["value"], rel_tol=1e-6, abs_tol=1e-9):
                raise Refusal(f"{line['row']} at {line['corner']}: values.csv {line['value']:g}, command.log {printed:g}")
    return result


def mode_values(parameters, mode):
    """One mode's parameters under their names without the suffix."""
    return {name: parameters[f"{name}_{mode}"] for name in MODE_PARAMETERS}


def split_length(parameters, mode):
    """Poles, zero and unity-gain frequency in Hz, from the reference's equations and ours."""
    value = mode_values(parameters, mode)
    gm1, gm2, gmp = value["gm1"], value["gm2"], value["gmp"]
    r1, r2, c1, ca, cl, cc = value["r1"], value["r2"], value["c1"], value["ca"], value["cl"], value["cc"]
    rsil = parameters["rsil"]
    gain = gm1 * r1 * gm2 * r2
    reference_p2 = gm2 * cc / (2 * math.pi * 2 * c1 * cl)
    ours_fu = gm1 / (math.pi * cc)
    return {
        "a0": gain,
        "fu_reference": gm1 / (2 * math.pi * 2 * cc),
        "fu_ours": ours_fu,
        "fu_model": value["a0"] * value["p1"],
        "p1_reference": 1 / (2 * math.pi * 2 * gm2 * r2 * r1 * cc),
        "p1_ours": ours_fu / gain,
        "z1_reference": 4 * gmp / (2 * math.pi * 3 * (cc + ca)),
        "p2_reference": reference_p2,
        "p2_ours": reference_p2 / (1 + gm2 * cc * rsil / (2 * c1)),
        "rsil_zero": 1 / (2 * math.pi * rsil * cl),
    }


# COLLECTION

def configuration_corners(record):
    names = [corner["name"] for corner in record.corners]
    if TYPICAL not in names or any(corner not in names for corner in PLOT_CORNERS):
        raise Refusal(f"{record.configuration}: corners {', '.join(PLOT_CORNERS)} are needed")
    missing = [name for name in REQUIRED_ROWS if name not in record.rows]
    if missing:
        raise Refusal(f"{record.configuration}: no row {', '.join(missing)}")
    return record.corners


def collect(records, project=ROOT):
    design_runs = (ROOT / "build" / "sim").resolve()
    if records.resolve() == design_runs or design_runs in records.resolve().parents:
        raise Refusal(f"{records}: a design run under build/sim, not a sign-off record")
    daymux = load_record(records, "daymux", project)
    blocks = {block: load_record(records, block, project) for block in BLOCKS}
    pending = read_pending(project / "signoff" / "pending")
    corners = configuration_corners(daymux)
    names = [corner["name"] for corner in corners]
    pictures = {}
    for block in BLOCKS:
        pictures[block] = ROOT / "doc" / f"{block}_layout.png"
        if not pictures[block].is_file():
            raise Refusal(f"{pictures[block]}: missing, run make layout")
    every = {"daymux": daymux, **blocks}
    return {
        "daymux": daymux,
        "blocks": blocks,
        "corners": corners,
        "results": {name: results(record, pending) for name, record in every.items()},
        "checks": {name: other_checks(record) for name, record in every.items()},
        "loop": loop_runs(daymux, names),
        "step": transient_runs(daymux, "step", "step.dat", ("src", "pad")),
        "wake": transient_runs(daymux, "wake", "wake.dat", ("en", "pad")),
        "port": port_runs(daymux, names),
        "overshoot": overshoot_runs(daymux, names),
        "model": model_runs(daymux, names),
        "pictures": pictures,
        "open_items": open_items(pending, *every.values()),
    }


def open_items(pending, *records):
    """Pending entries that belong to no row of the records."""
    rows = set()
    for record in records:
        rows |= {f"{record.name}:spec:{name}" for name in record.rows} | set(record.rows)
    return [(key, reason) for key, reason in pending.items() if key not in rows]


# PLOTS

def pyplot():
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.linewidth": 0.3, "lines.linewidth": 1.0})
    return plt


def save(figure, path):
    figure.tight_layout()
    figure.savefig(path, dpi=PLOT_DPI)
    pyplot().close(figure)


def plot_loop(sheet, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.2), sharex=True)
    for column, (mode, _) in enumerate(MODES):
        for corner in PLOT_CORNERS:
            run = sheet["loop"][corner, mode]
            frequency = run["frequency"]
            axes[0, column].semilogx(frequency, 20 * np.log10(np.abs(run["gain"])), label=corner)
            axes[1, column].semilogx(frequency, np.degrees(np.unwrap(np.angle(run["gain"]))), label=corner)
        axes[0, column].axhline(0, color="0.4", linewidth=0.6)
        axes[1, column].axhline(-180, color="0.4", linewidth=0.6)
        axes[0, column].set_title(f"{mode} mode")
        axes[0, column].set_ylabel("loop gain (dB)")
        axes[1, column].set_ylabel("phase (deg)")
        axes[1, column].set_xlabel("frequency (Hz)")
        axes[0, column].legend(fontsize="small")
    save(figure, path)


def label_columns(axes, column, mode, labels, band, limit, xlabel):
    """Titles and labels of one mode's column, with the settling band drawn on the lower plot."""
    for level in (-band, band):
        axes[1, column].axhline(level, color="0.4", linewidth=0.6, linestyle=":")
    axes[0, column].set_title(f"{mode} mode")
    axes[0, column].set_ylabel(labels[0])
    axes[0, column].legend(fontsize="small")
    axes[1, column].set_ylim(-limit, limit)
    axes[1, column].set_ylabel(labels[1])
    axes[1, column].set_xlabel(xlabel)


def plot_step(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for column, (mode, _) in enumerate(MODES):
        table = runs[mode]["table"]
        time, pad = table["time"], table["pad"]
        for edge in runs[mode]["edges"]:
            inside = (time >= edge.reference - 20e-9) & (time <= edge.reference + STEP_SPAN[mode])
            offset = (time[inside] - edge.reference) * 1e9
            final = wrdata.sample(time, pad, edge.end)
            label = f"{edge.before:.1f} to {edge.after:.1f} V"
            axes[0, column].plot(offset, (pad[inside] - edge.before) / (edge.after - edge.before), label=label)
            axes[1, column].plot(offset, (pad[inside] - final) / (edge.after - edge.before) * 100, label=label)
        label_columns(axes, column, mode, ("pad, share of the step", "pad from final (% of step)"),
                      0.1, 1, "time from the input edge (ns)")
    save(figure, path)


def plot_wake(runs, path):
    plt = pyplot()
    figure, axes = plt.subplots(2, 2, figsize=(8, 5), sharex="col")
    for column, (mode, _) in enumerate(MODES):
        table = runs[mode]["table"]
        time, enable, pad = table["time"], table["en"], table["pad"]
        start = runs[mode]["edges"][0].reference
        inside = (time >= start - 0.05e-6) & (time <= start + WAKE_SPAN[mode])
        offset = (time[inside] - start) * 1e6
        final = float(pad[-1])
        axes[0, column].plot(offset, pad[inside], label="pad")
        axes[0, column].plot(offset, enable[inside] / np.max(enable), color="0.6", linestyle="--", label="en / vctl")
        axes[1, column].plot(offset, (pad[inside] - final) * 1e3)
        label_columns(axes, column, mode, ("voltage (V)", "pad from final (mV)"), 1, 5, "time from en rising (us)")
    save(figure, path)


def plot_dc(sheet, path):
    plt = pyplot()
    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), sharey=True)
    for axis, (mode, _) in zip(axes, MODES):
        for corner in sheet["corners"]:
            table = sheet["model"][corner["name"]]["dc"][mode]
            vin = table[table.scale]
            inside = (vin >= INPUT_RANGE[0] - 1e-9) & (vin <= INPUT_RANGE[1] + 1e-9)
            axis.plot(vin[inside], (table["pad"] - vin)[inside] * 1e3, label=corner["name"])
        axis.set_title(f"{mode} mode")
        axis.set_xlabel("input (V)")
        axis.set_ylabel("pad minus input (mV)")
        axis.set_xlim(*INPUT_RANGE)
        axis.legend(fontsize="small")
    save(figure, path)


def mode_at(table, moment):
    return "fast" if wrdata.sample(table["time"], table["mode"], moment) > port.LOGIC_THRESHOLD else "slow"


def worst_pad_change(run):
    return max(run["changes"], key=lambda change: change[4][0])


def plot_kick(run, path):
    plt = pyplot()
    table = run["table"]
    start, old, new, _, _ = worst_pad_change(run)
    time = table["time"]
    inside = (time >= start - 20e-9) & (time <= start + 120e-9)
    offset = (time[inside] - start) * 1e9
    figure, axes = plt.subplots(2, 1, figsize=(8, 4.4), sharex=True)
    for channel in range(port.CHANNELS):
        departure = table[port.INPUTS[channel]][inside] - table[port.SOURCES[channel]][inside]
        axes[0].plot(offset, departure * 1e3, label=f"in{channel}")
    axes[0].set_ylabel("input minus source (mV)")
    axes[0].legend(fontsize="small", ncol=4)
    axes[0].set_title(f"channel {old} to {new}")
    axes[1].plot(offset, table["pad"][inside], label="pad")
    for channel in (old, new):
        axes[1].plot(offset, table[port.SOURCES[channel]][inside], linestyle="--", label=f"src{channel}")
    axes[1].set_ylabel("voltage (V)")
    axes[1].set_xlabel("time from the SEL change (ns)")
    axes[1].legend(fontsize="small")
    save(figure, path)


def plot_model_step(run, path):
    plt = pyplot()
    transistor, model = run["step"]["transistor"], run["step"]["model"]
    time, pad = transistor["time"], transistor["pad"]
    modelled = np.interp(time, model["time"], model["pad"])
    figure, axes = plt.subplots(2, len(run["step_edges"]), figsize=(8, 5), sharex="col", squeeze=False)
    for column, edge in enumerate(run["step_edges"]):
        inside = (time >= edge.reference - 20e-9) & (time <= edge.reference + STEP_SPAN["fast"])
        offset = (time[inside] - edge.reference) * 1e9
        axes[0, column].plot(offset, pad[inside], label=f"transistors ({run['source']})")
        axes[0, column].plot(offset, modelled[inside], linestyle="--", label="model")
        axes[1, column].plot(offset, (modelled[inside] - pad[inside]) * 1e3)
        axes[0, column].set_title(f"{edge.before:.1f} to {edge.after:.1f} V")
        axes[0, column].set_ylabel("pad (V)")
        axes[0, column].legend(fontsize="small")
        axes[1, column].set_ylabel("model minus transistors (mV)")
        axes[1, column].set_xlabel("time from the input edge (ns)")
    save(figure, path)


# TEXT
# Each part gives the values of its placeholders in the template: a table or a list as lines, a
# figure or a run as text.

def table_lines(header, rows):
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    lines += ["| " + " | ".join(str(cell).replace("|", "\\|") for cell in row) + " |" for row in rows]
    return lines


def scaled(value, factor, digits=3):
    return f"{value * factor:.{digits}g}"


def millivolts(value):
    return f"{round(value * 1e3, 2) + 0.0:.2f} mV"  # no -0.00


def sources_of(runs):
    return " and ".join(sorted({run["source"] for run in runs}))


def listed(names):
    names = list(names)
    return names[0] if len(names) == 1 else ", ".join(names[:-1]) + " and " + names[-1]


def bullets(entries):
    return entries or ["- none"]


def conditions_values(sheet):
    rows = []
    for corner in sheet["corners"]:
        passives = ", ".join(f"{key} {corner[key]}" for key in ("res", "cap", "hbt") if key in corner) or "typical"
        rows.append((corner["name"], corner["process"], f"{corner['vdd']:g} V", f"{corner['temp']:g} C", passives))
    return {"corners_table": table_lines(("corner", "process", "vdd", "temperature", "resistors, capacitors, HBT"),
                                         rows)}


def result_rows(entries):
    rows = []
    for entry in entries:
        about = f"`{entry['name']}` {entry['about']}".strip()
        rows.append((about, entry["limit"], entry["worst"] or "none", entry["where"], entry["source"], entry["status"]))
    return rows


def results_values(sheet):
    daymux, blocks = sheet["daymux"], sheet["blocks"]
    every = {"daymux": daymux, **blocks}
    contents = [(f"`{daymux.configuration}`", "the whole port, every row at every corner", f"SIGNOFF {daymux.verdict}")]
    contents += [(f"`{record.configuration}`", f"the drawn {name}: DRC, LVS, extraction and one row on it alone",
                  f"SIGNOFF {record.verdict}") for name, record in blocks.items()]

    corner_sets = {tuple(corner["name"] for corner in record.corners) for record in blocks.values()}
    if len(corner_sets) != 1:
        raise Refusal("the drawn blocks' configurations do not share their corners")
    block_rows = [(name, f"`{record.configuration}`") + row for name, record in blocks.items()
                  for row in result_rows(sheet["results"][name])]

    checks = [(f"{record.name}: {name}", status, text) for record in every.values()
              for name, status, text in sheet["checks"][record.name]]
    open_rows = [entry for name in every for entry in sheet["results"][name] if entry["reason"]]
    return {
        "configurations_table": table_lines(("configuration", "contents", "verdict"), contents),
        "drawn_blocks": listed(blocks),
        "port_configuration": daymux.configuration,
        "port_results": table_lines(("row", "limit", "worst", "at", "source", "status"),
                                    result_rows(sheet["results"]["daymux"])),
        "block_corners": listed(corner_sets.pop()),
        "block_results": table_lines(("block", "configuration", "row", "limit", "worst", "at", "source", "status"),
                                     block_rows),
        "checks_table": table_lines(("check", "status", "items"), checks),
        "open_rows": bullets([f"- `{entry['name']}` ({entry['status']}): {entry['reason']}" for entry in open_rows]),
        "open_items": bullets([f"- `{key}`: {reason}" for key, reason in sheet["open_items"]]),
    }


def loop_values(sheet, image):
    daymux = sheet["daymux"]
    runs = [sheet["loop"][corner, mode] for corner in PLOT_CORNERS for mode, _ in MODES]
    rows = []
    for corner in PLOT_CORNERS:
        for mode, _ in MODES:
            found = sheet["loop"][corner, mode]["margins"]
            rows.append((corner, mode, f"{found.dc_gain:.1f} dB", f"{found.unity / 1e6:.3g} MHz", f"{found.phase:.1f} deg",
                         f"{found.gain:.1f} dB", f"{found.shelf:.1f} deg"))
    header = ("corner", "mode", "DC gain", "unity-gain frequency", "phase margin", "gain margin", "least margin above -6 dB")
    return {
        "loop_image": image,
        "loop_source": sources_of(runs),
        "loop_run": daymux.run(", ".join(PLOT_CORNERS) + ", modes fast and slow, 1.0 V input", "loop"),
        "loop_table": table_lines(header, rows),
    }


def transient_values(sheet, step_image, wake_image):
    daymux = sheet["daymux"]
    rows = []
    for mode, _ in MODES:
        step, wake = sheet["step"][mode]["figures"], sheet["wake"][mode]["figures"]
        rows.append((mode, f"{step['rise_ns']:.1f} ns", f"{step['fall_ns']:.1f} ns", f"{step['overshoot_pct']:.2f} %",
                     f"{wake['wake_us']:.3f} us"))
    typical = TYPICAL + ", mode=1 and mode=0"
    return {
        "transient_table": table_lines(("mode", "rise", "fall", "overshoot", "wake-up"), rows),
        "transient_source": sources_of(list(sheet["step"].values()) + list(sheet["wake"].values())),
        "transient_run": daymux.run(typical, "step and bench wake"),
        "step_image": step_image,
        "step_source": sources_of(sheet["step"].values()),
        "step_run": daymux.run(typical, "step"),
        "wake_image": wake_image,
        "wake_source": sources_of(sheet["wake"].values()),
        "wake_run": daymux.run(typical, "wake"),
    } | overshoot_values(sheet)


def overshoot_values(sheet):
    runs = sheet["overshoot"]
    corners = [corner["name"] for corner in sheet["corners"]]
    rows = [(corner, *(f"{runs[corner, mode]['overshoot_pct']:.2f} %" for mode, _ in MODES)) for corner in corners]
    fast = {corner: runs[corner, "fast"]["overshoot_pct"] for corner in corners}
    least, most = min(fast, key=fast.get), max(fast, key=fast.get)
    return {
        "overshoot_table": table_lines(("corner", "fast mode", "slow mode"), rows),
        "overshoot_source": sources_of(runs.values()),
        "overshoot_run": sheet["daymux"].run("every corner, mode=1 and mode=0", "step"),
        "overshoot_least": f"{fast[least]:.2f}% ({least})",
        "overshoot_most": f"{fast[most]:.2f}% ({most})",
    }


def dc_values(sheet, image):
    daymux = sheet["daymux"]
    runs = [sheet["model"][corner["name"]] for corner in sheet["corners"]]
    rows = []
    for corner in sheet["corners"]:
        for mode, _ in MODES:
            table = sheet["model"][corner["name"]]["dc"][mode]
            vin = table[table.scale]
            inside = (vin >= INPUT_RANGE[0] - 1e-9) & (vin <= INPUT_RANGE[1] + 1e-9)
            error = (table["pad"] - vin)[inside]
            at_one_volt = np.interp(1.0, vin, table["pad"] - vin)
            rows.append((corner["name"], mode, millivolts(at_one_volt), millivolts(error.min()), millivolts(error.max())))
    return {
        "dc_image": image,
        "dc_source": sources_of(runs),
        "dc_run": daymux.run("every corner, mode=1 and mode=0", "model (transistor sweeps)"),
        "dc_table": table_lines(("corner", "mode", "at 1.0 V", "least", "greatest"), rows),
    }


def kick_values(sheet, image):
    daymux = sheet["daymux"]
    typical = sheet["port"][TYPICAL]
    start, old, new, _, _ = worst_pad_change(typical)
    where = f"{TYPICAL}, {mode_at(typical['table'], start)} mode, channel {old} to {new} at {start * 1e6:.3f} us"
    rows, worst_inputs, worst_pads = [], {}, {}
    for corner in sheet["corners"]:
        run = sheet["port"][corner["name"]]
        worst_in = max(run["changes"], key=lambda change: abs(change[3][1]))
        worst_pad = worst_pad_change(run)
        worst_inputs[corner["name"]], worst_pads[corner["name"]] = worst_in, worst_pad
        index = max(range(len(run["charges"])), key=lambda position: abs(run["charges"][position][1]))
        charged = run["changes"][index]
        channel, charge = run["charges"][index]
        rows.append((
            corner["name"],
            f"{abs(charge) * 1e12:.3f} pC {'into' if charge < 0 else 'out of'} in{channel}, "
            f"channel {charged[1]} to {charged[2]}, {mode_at(run['table'], charged[0])} mode",
            f"{worst_in[3][1] * 1e3:+.0f} mV on in{worst_in[3][0]}, channel {worst_in[1]} to {worst_in[2]}, "
            f"{mode_at(run['table'], worst_in[0])} mode",
            f"{worst_pad[4][0] * 1e3:.0f} mV {worst_pad[4][1]} {worst_pad[4][2]:.2f} V, "
            f"channel {worst_pad[1]} to {worst_pad[2]}, {mode_at(run['table'], worst_pad[0])} mode",
            f"{run['stray_ns']:.3g} ns",
            f"{run['stray_kick_mv']:.3g} mV",
            run["source"],
        ))
    header = ("corner", "charge injection", "worst input kick", "worst pad kick", "other channel conducting",
              "kick on another channel's input", "source")
    return {
        "stray_limit": limit_text(daymux.rows[STRAY_ROW], "ns"),
        "kick_image": image,
        "kick_source": typical["source"],
        "kick_run": daymux.run(where, "port"),
        "kick_table": table_lines(header, rows),
        "kick_table_run": daymux.run("every corner", "port"),
    } | kick_findings(sheet, worst_inputs, worst_pads)


def kick_findings(sheet, worst_inputs, worst_pads):
    """The channel-change table's extremes."""
    port_runs = sheet["port"]
    stray_corner = max(port_runs, key=lambda corner: port_runs[corner]["stray_ns"])
    kick_corner = max(port_runs, key=lambda corner: port_runs[corner]["stray_kick_mv"])
    on_new = [corner for corner, change in worst_inputs.items() if change[3][0] == change[2]]
    if len(on_new) == len(worst_inputs):
        corners = "every corner"
    elif on_new:
        corners = f"{listed(on_new)} of the {len(worst_inputs)} corners"
    else:
        corners = f"none of the {len(worst_inputs)} corners"
    pad_corner = max(worst_pads, key=lambda corner: worst_pads[corner][4][0])
    excursion, side, level = worst_pads[pad_corner][4]
    longest = port_runs[stray_corner]["stray_ns"]
    if all(run["stray_ns"] == longest for run in port_runs.values()):
        stray_longest = f"{longest:.3g} ns at every corner"
    else:
        stray_longest = f"{longest:.3g} ns ({stray_corner})"
    return {
        "stray_longest": stray_longest,
        "stray_kick": f"{port_runs[kick_corner]['stray_kick_mv']:.3g} mV ({kick_corner})",
        "new_input_corners": corners,
        "pad_excursion": f"{excursion * 1e3:.0f} mV, {side} {level:.2f} V ({pad_corner})",
    }


def layout_values(sheet, out):
    rows, runs, values = [], [], {}
    for name, record in sheet["blocks"].items():
        figures = record.report["figures"]
        area = figures.get(f"{name}.area_um2")
        wiring = figures.get(f"{name}.wiring_fF")
        if area is None:
            raise Refusal(f"{record.folder / 'report.json'}: no figure {name}.area_um2")
        if wiring is None:
            raise Refusal(f"{record.folder / 'report.json'}: no figure {name}.wiring_fF")
        rows.append((name, f"{area:.0f} um2", f"{wiring:.0f} fF", f"`{record.configuration}`"))
        runs.append(record.run())
        values[f"{name}_picture"] = Path(os.path.relpath(sheet["pictures"][name], out.resolve())).as_posix()
    values["layout_table"] = table_lines(("block", "area", "extracted wiring capacitance", "configuration"), rows)
    values["layout_runs"] = "; ".join(runs)
    return values


def engineering(value, unit):
    scales = {"S": (("mS", 1e3), ("uS", 1e6)), "ohm": (("Mohm", 1e-6), ("kohm", 1e-3), ("ohm", 1)),
              "F": (("pF", 1e12), ("fF", 1e15))}
    for name, factor in scales[unit]:
        if abs(value * factor) >= 1 or name == scales[unit][-1][0]:
            return f"{value * factor:.3g} {name}"


def hertz(value):
    for name, factor in (("GHz", 1e-9), ("MHz", 1e-6), ("kHz", 1e-3)):
        if abs(value * factor) >= 1:
            return f"{value * factor:.3g} {name}"
    return f"{value:.3g} Hz"


def root_text(frequency, q, left):
    text = hertz(frequency)
    if q is not None:
        text += f" (Q {q:.2f})"
    if not left:
        text += " RHP"
    return text


def doublet_pairs(roots):
    """Indices of the poles and of the zeros that cancel in pairs.

    A real left-half-plane zero cancels at most the real left-half-plane pole nearest to it, where
    they lie within DOUBLET of each other. A pole that is nearest to several zeros cancels only the
    nearest of them, so that no root hides two of the other kind.
    """
    def real_left(root):
        return root[1] is None and root[2]

    def distance(first, second):
        return abs(math.log(first[0] / second[0]))

    poles = [index for index, root in enumerate(roots["pole"]) if real_left(root)]
    claims = {}  # pole index: (distance, zero frequency, zero index)
    for zero_index, zero in enumerate(roots["zero"]):
        if not real_left(zero) or not poles:
            continue
        pole_index = min(poles, key=lambda index: (distance(roots["pole"][index], zero), roots["pole"][index][0]))
        pole = roots["pole"][pole_index]
        if abs(pole[0] - zero[0]) > DOUBLET * min(pole[0], zero[0]):
            continue
        claim = (distance(pole, zero), zero[0], zero_index)
        if pole_index not in claims or claim < claims[pole_index]:
            claims[pole_index] = claim
    return {"pole": set(claims), "zero": {claim[2] for claim in claims.values()}}


def doublets(roots):
    """Poles and zeros in the band, each marked (d) where it cancels a root of the other kind."""
    paired = doublet_pairs(roots)
    texts = {}
    for kind in ("pole", "zero"):
        texts[kind] = [root_text(*root) + (" (d)" if index in paired[kind] else "")
                       for index, root in enumerate(roots[kind]) if root[0] <= ROOTS_BAND]
    return ", ".join(texts["pole"]) or "none", ", ".join(texts["zero"]) or "none"


def nearest(roots, frequency):
    return min(roots, key=lambda root: abs(math.log(root[0] / frequency)))


def uncancelled(roots, kind):
    """The poles or zeros that no root of the other kind cancels."""
    paired = doublet_pairs(roots)[kind]
    kept = [root for index, root in enumerate(roots[kind]) if index not in paired]
    return kept or roots[kind]


def poles_values(sheet):
    daymux = sheet["daymux"]
    corners = [TYPICAL] + [corner["name"] for corner in sheet["corners"] if corner["name"] != TYPICAL]
    model = sheet["model"]
    rows = []
    for corner in corners:
        parameters = model[corner]["parameters"]
        for mode, _ in MODES:
            value = mode_values(parameters, mode)
            rows.append((corner, mode, engineering(value["gm1"], "S"), engineering(value["gm2"], "S"),
                         engineering(value["gmp"], "S"), engineering(value["r1"], "ohm"), engineering(value["r2"], "ohm"),
                         engineering(value["c1"], "F"), engineering(value["ca"], "F"), engineering(value["cl"], "F"),
                         engineering(value["cc"], "F"), engineering(parameters["rsil"], "ohm")))
    values = {
        "small_signal_table": table_lines(("corner", "mode", "gm1", "gm2", "gmp", "R1", "R2", "C1", "CA", "CL", "Cc",
                                           "rsil"), rows),
        "operating_source": sources_of([model[corner] for corner in corners]),
        "model_run": daymux.run("every corner, 1.0 V input", "model"),
        "loop_run_all": daymux.run("every corner, 1.0 V input", "loop"),
        "doublet_pct": f"{DOUBLET * 100:.0f}",
    }

    # nodal model against the loop bench
    agreement, worst_fu, worst_pm = [], 0.0, 0.0
    for corner in corners:
        for mode, _ in MODES:
            nodal = model[corner]["nodal"][mode]
            loop = sheet["loop"][corner, mode]["margins"]
            worst_fu = max(worst_fu, abs(nodal["ugf_mhz"] * 1e6 / loop.unity - 1))
            worst_pm = max(worst_pm, abs(nodal["pm_deg"] - loop.phase))
            agreement.append((corner, mode, f"{nodal['dc_gain_db']:.1f} dB", f"{loop.dc_gain:.1f} dB",
                              hertz(nodal["ugf_mhz"] * 1e6), hertz(loop.unity),
                              f"{nodal['pm_deg']:.1f} deg", f"{loop.phase:.1f} deg"))
    values["nodal_table"] = table_lines(("corner", "mode", "DC gain, nodal", "DC gain, loop bench", "f_u, nodal",
                                         "f_u, loop bench", "phase margin, nodal", "phase margin, loop bench"), agreement)
    values["worst_fu_pct"] = f"{worst_fu * 100:.1f}"
    values["worst_pm_deg"] = f"{worst_pm:.1f}"
    values["loop_sources"] = sources_of([sheet["loop"][corner, mode] for corner in corners for mode, _ in MODES])

    rows = []
    for corner in corners:
        for mode, _ in MODES:
            rows.append((corner, mode) + doublets(model[corner]["nodal"][mode]["roots"]))
    values["roots_table"] = table_lines(("corner", "mode", "poles", "zeros"), rows)

    rows = []
    for corner in corners:
        for mode, _ in MODES:
            nodal = model[corner]["nodal"][mode]
            own = nodal["g_pole_mhz"] * 1e6
            rows.append((corner, mode, f"{nodal['cg_ff'] / 1e3:.3g} pF", hertz(own),
                         root_text(*nearest(uncancelled(nodal["roots"], "pole"), own)),
                         root_text(*nearest(uncancelled(nodal["roots"], "zero"), own))))
    values["gate_line_table"] = table_lines(("corner", "mode", "capacitance on g", "pole of g alone", "nearest pole",
                                             "nearest zero"), rows)

    first = []
    for corner in corners:
        parameters = model[corner]["parameters"]
        for mode, _ in MODES:
            found = split_length(parameters, mode)
            nodal = model[corner]["nodal"][mode]
            loop = sheet["loop"][corner, mode]["margins"]
            roots = nodal["roots"]
            first.append((corner, mode, hertz(found["fu_reference"]), hertz(found["fu_ours"]),
                          hertz(nodal["ugf_mhz"] * 1e6), hertz(loop.unity),
                          hertz(found["p1_reference"]), hertz(found["p1_ours"]),
                          root_text(*uncancelled(roots, "pole")[0]), hertz(found["z1_reference"]),
                          root_text(*nearest(uncancelled(roots, "zero"), found["z1_reference"])),
                          hertz(found["p2_reference"]), hertz(found["p2_ours"]),
                          root_text(*nearest(uncancelled(roots, "pole")[1:] or roots["pole"], found["p2_ours"])),
                          hertz(found["rsil_zero"])))
    values["equations_table"] = table_lines(("corner", "mode", "f_un (1)", "f_u ours", "f_u nodal", "f_u loop bench",
                                             "p1 (2)", "p1 ours", "p1 nodal", "z1 (3)", "nodal zero nearest (3)", "p2 (4)",
                                             "p2 ours, with rsil", "nodal pole nearest p2 ours", "rsil zero"), first)
    return values


def model_values(sheet, image):
    daymux = sheet["daymux"]
    corners = [corner["name"] for corner in sheet["corners"]]
    model = sheet["model"]
    rows = [(corner, *(f"{model[corner]['printed'][name]:.3g} %" for name in MODEL_FIGURES), model[corner]["source"])
            for corner in corners]
    # a model card needs every parameter that the fit sets
    printed = {name for name, _, _ in FITTED_COLUMNS}
    left_out = [name for name in FITTED_PARAMETERS if name not in printed]
    if left_out:
        raise Refusal(f"the fitted-parameter table leaves out {', '.join(left_out)}")

    parameters_rows = []
    for corner in corners:
        parameters = model[corner]["parameters"]
        for mode, _ in MODES:
            value = mode_values(parameters, mode) | {name: parameters[name] for name in SHARED_PARAMETERS}
            parameters_rows.append((corner, mode, *(text(value[name]) for name, _, text in FITTED_COLUMNS)))
    return {
        "channel_limit": limit_text(daymux.rows["model_channel_change"], "%"),
        "model_table": table_lines(("corner", "fast mode", "slow mode", "channel change", "10 pF load", "30 pF load",
                                    "transistor runs"), rows),
        "model_image": image,
        "model_source": f"model against {model[TYPICAL]['source']}",
        "model_run_typical": daymux.run(TYPICAL + ", fast mode", "model"),
        "parameters_table": table_lines(("corner", "mode", *(heading for _, heading, _ in FITTED_COLUMNS)),
                                        parameters_rows),
        "model_run_all": daymux.run("every corner", "model"),
    }


def fill(template, values):
    """The template with its first line, the note on where the datasheet comes from, dropped and
    every placeholder filled. A placeholder with no value, or a value with no placeholder, is refused."""
    lines = template.splitlines()
    if not lines or not lines[0].startswith("<!--"):
        raise Refusal(f"{TEMPLATE}: the first line is not the note that the datasheet is generated from it")
    used = set()

    def value(match):
        name = match.group(1)
        if name not in values:
            raise Refusal(f"{TEMPLATE}: no value for {{{name}}}")
        used.add(name)
        found = values[name]
        return "\n".join(found) if isinstance(found, list) else str(found)

    text = PLACEHOLDER.sub(value, "\n".join(lines[1:]) + "\n")
    unused = sorted(set(values) - used)
    if unused:
        raise Refusal(f"{TEMPLATE}: no placeholder for {', '.join(unused)}")
    return text


def render(sheet, out):
    if not TEMPLATE.is_file():
        raise Refusal(f"{TEMPLATE}: missing")
    out.mkdir(parents=True, exist_ok=True)
    images = {name: f"datasheet_{name}.png" for name in ("loop", "step", "wake", "dc", "kick", "model")}
    values = conditions_values(sheet)
    values |= results_values(sheet)
    values |= loop_values(sheet, images["loop"])
    values |= transient_values(sheet, images["step"], images["wake"])
    values |= dc_values(sheet, images["dc"])
    values |= kick_values(sheet, images["kick"])
    values |= layout_values(sheet, out)
    values |= poles_values(sheet)
    values |= model_values(sheet, images["model"])
    text = fill(TEMPLATE.read_text(), values)

    plot_loop(sheet, out / images["loop"])
    plot_step(sheet["step"], out / images["step"])
    plot_wake(sheet["wake"], out / images["wake"])
    plot_dc(sheet, out / images["dc"])
    plot_kick(sheet["port"][TYPICAL], out / images["kick"])
    plot_model_step(sheet["model"][TYPICAL], out / images["model"])
    (out / "datasheet.md").write_text(text)


def main(argv):
    parser = argparse.ArgumentParser(description="Write the datasheet from the sign-off records.")
    parser.add_argument("--records", default=str(ROOT / "build" / "signoff"), help="folder of the sign-off records")
    parser.add_argument("--out", default=str(ROOT / "doc"), help="folder for datasheet.md and its plots")
    parser.add_argument("--project", default=str(ROOT), help="root that holds signoff/ with the configurations")
    args = parser.parse_args(argv)
    try:
        sheet = collect(Path(args.records), Path(args.project).resolve())
        render(sheet, Path(args.out))
    except Refusal as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    print(f"datasheet: wrote {Path(args.out) / 'datasheet.md'}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
