import argparse
import json
import math
import re
from pathlib import Path

import wrdata
from wrdata import MeasureError

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
ROUTE_KEY = "detailedroute__route__drc_errors"
NO_PATH = 1e3  # ns; OpenSTA reports about 1e30 where nothing is timed

SLACK_LINE = re.compile(r"^(\S+) (\S+) ([-+]?\d+(\.\d*)?([eE][-+]?\d+)?)$")


def read_slack(path):
    """Worst slack of each corner and check, from the flow's corner report."""
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    slack = {}
    for number, line in enumerate(path.read_text(errors="replace").splitlines(), start=1):
        if not line.strip():
            continue
        match = SLACK_LINE.match(line.strip())
        if not match:
            raise MeasureError(f"{path.name}: line {number} does not parse")
        corner, check, value = match.group(1), match.group(2), float(match.group(3))
        if corner not in CORNERS or check not in CHECKS:
            raise MeasureError(f"{path.name}: line {number} names {corner} {check}")
        if (corner, check) in slack:
            raise MeasureError(f"{path.name}: {corner} {check} given twice")
        if not math.isfinite(value) or abs(value) >= NO_PATH:
            raise MeasureError(f"{path.name}: {corner} {check} slack {value:g} ns, no path is timed")
        slack[(corner, check)] = value
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slack]
    if missing:
        raise MeasureError(f"{path.name}: no {', '.join(missing)}")
    return slack


def worst(slack, check):
    """Least slack of a check over the corners, and the corner that sets it."""
    corner = min(CORNERS, key=lambda name: slack[(name, check)])
    return slack[(corner, check)], corner


def read_violations(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: file not found")
    try:
        metrics = json.loads(path.read_text(errors="replace"))
    except json.JSONDecodeError:
        raise MeasureError(f"{path.name}: not JSON") from None
    if not isinstance(metrics, dict) or ROUTE_KEY not in metrics:
        raise MeasureError(f"{path.name}: no {ROUTE_KEY}")
    count = metrics[ROUTE_KEY]
    if isinstance(count, bool) or not isinstance(count, int) or count < 0:
        raise MeasureError(f"{path.name}: {ROUTE_KEY} is {count!r}, not a count")
    return count


def main(argv):
    parser = argparse.ArgumentParser(description="Worst slack and route violations of the control logic's flow.")
    parser.add_argument("--slack", required=True, help="corner slack report of the final stage")
    parser.add_argument("--route", required=True, help="metrics of the detailed route stage (JSON)")
    args = parser.parse_args(argv)

    slack = read_slack(args.slack)
    violations = read_violations(args.route)
    setup, setup_corner = worst(slack, "setup")
    hold, hold_corner = worst(slack, "hold")

    details = [f"# {corner} setup {slack[(corner, 'setup')]:.4f} ns, hold {slack[(corner, 'hold')]:.4f} ns"
               for corner in CORNERS]
    details += [f"# worst setup at {setup_corner}, worst hold at {hold_corner}"]
    return details + [
        wrdata.format_figure("setup_slack_ns", setup),
        wrdata.format_figure("hold_slack_ns", hold),
        wrdata.format_figure("route_violations", violations),
    ]


if __name__ == "__main__":
    wrdata.run(main)
