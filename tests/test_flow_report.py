import json

import pytest

from conftest import CASES, assert_fails, run_script


def report(slack, route):
    return run_script("flow_report.py", "--slack", slack, "--route", route)


# KNOWN ANSWERS

def test_slow_setup_fast_hold():
    result = report(CASES / "flow_slack_slow_setup.rpt", CASES / "flow_route_clean.json")
    assert result.returncode == 0, result.stderr
    assert result.figures == {"setup_slack_ns": 15.1466, "hold_slack_ns": 0.1253, "route_violations": 0}
    assert "# worst setup at slow, worst hold at fast" in result.details


def test_fast_setup_slow_hold_negative():
    result = report(CASES / "flow_slack_fast_setup.rpt", CASES / "flow_route_left.json")
    assert result.returncode == 0, result.stderr
    assert result.figures == {"setup_slack_ns": -0.25, "hold_slack_ns": -0.03, "route_violations": 3}
    assert "# worst setup at fast, worst hold at slow" in result.details


# BROKEN REPORTS

def edited(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert old in text
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


@pytest.mark.parametrize("old, new, reason", [
    ("fast hold 0.1253\n", "", "no fast hold"),
    ("slow setup 15.1466\n", "", "no slow setup"),
    ("fast hold 0.1253", "fast hold 0.12.53", "does not parse"),
    ("fast hold 0.1253", "fast hold", "does not parse"),
    ("fast hold 0.1253", "fast hold 1e+30", "no path is timed"),
    ("fast hold 0.1253", "fast hold nan", "does not parse"),
    ("fast hold", "typical hold", "names typical hold"),
    ("slow hold 0.2983", "slow hold 0.2983\nslow hold 0.5000", "given twice"),
])
def test_broken_slack_report(tmp_path, old, new, reason):
    slack = edited(tmp_path, "flow_slack_slow_setup.rpt", old, new)
    assert_fails(report(slack, CASES / "flow_route_clean.json"), reason)


def test_empty_slack_report(tmp_path):
    slack = tmp_path / "empty.rpt"
    slack.write_text("")
    assert_fails(report(slack, CASES / "flow_route_clean.json"), "no slow setup")


@pytest.mark.parametrize("value, reason", [
    (None, "no detailedroute__route__drc_errors"),
    (-1, "not a count"),
    (2.5, "not a count"),
    ("0", "not a count"),
])
def test_broken_route_metrics(tmp_path, value, reason):
    metrics = json.loads((CASES / "flow_route_clean.json").read_text())
    del metrics["detailedroute__route__drc_errors"]
    if value is not None:
        metrics["detailedroute__route__drc_errors"] = value
    route = tmp_path / "route.json"
    route.write_text(json.dumps(metrics))
    assert_fails(report(CASES / "flow_slack_slow_setup.rpt", route), reason)


def test_garbled_route_metrics(tmp_path):
    key = '"detailedroute__route__drc_errors": '
    route = edited(tmp_path, "flow_route_clean.json", key + "0", key)
    assert_fails(report(CASES / "flow_slack_slow_setup.rpt", route), "not JSON")


def test_missing_reports(tmp_path):
    assert_fails(report(tmp_path / "none.rpt", CASES / "flow_route_clean.json"), "file not found")
    assert_fails(report(CASES / "flow_slack_slow_setup.rpt", tmp_path / "none.json"), "file not found")
