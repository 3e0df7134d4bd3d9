# ------------------------------------------------------------------
# test_flow_reports.py  worst slack and route violations of the flow
# ------------------------------------------------------------------

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "flow"))

import reports                                                     # noqa: E402

SLOW = """corner slow
worst slack max 0.2611
worst slack min 0.3182
"""
FAST = """corner fast
worst slack max 1.5308
worst slack min 0.1086
"""
VIOLATION = """violation type: Short
  srcs: net12 net40
  bbox = ( 21.5, 30.2 ) - ( 21.8, 30.4 ) on Layer met1
"""
SPACING = """violation type: Metal Spacing
  srcs: net7 net9
  comment: 0.13 against 0.14
  bbox = ( 5.0, 6.1 ) - ( 5.2, 6.3 ) on Layer met2
"""


# ------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------

def test_worst_of_each_check_over_the_corners():
    assert reports.worst_slack(SLOW + FAST) == (0.2611, 0.1086)


def test_order_of_the_corners_does_not_matter():
    assert reports.worst_slack(FAST + SLOW) == (0.2611, 0.1086)


def test_worst_follows_the_corner_that_has_it():
    swapped = SLOW.replace("0.2611", "2.0").replace("0.3182", "-0.05")
    assert reports.worst_slack(swapped + FAST) == (1.5308, -0.05)
    assert reports.worst_slack(FAST + swapped) == (1.5308, -0.05)


def test_negative_and_exponent_slack_read():
    text = SLOW.replace("0.2611", "-2.354") + FAST.replace("0.1086", "1.5e-03")
    assert reports.worst_slack(text) == (-2.354, 0.0015)


def test_missing_corner_fails():
    with pytest.raises(reports.ReportError, match="fast"):
        reports.worst_slack(SLOW)


def test_missing_check_fails():
    with pytest.raises(reports.ReportError, match="hold"):
        reports.worst_slack(SLOW + FAST.replace("worst slack min 0.1086\n", ""))


def test_garbled_slack_line_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.worst_slack(SLOW + FAST.replace("0.1086", "INF"))


def test_corner_reported_twice_fails():
    with pytest.raises(reports.ReportError, match="twice"):
        reports.worst_slack(SLOW + FAST + SLOW)


# ------------------------------------------------------------------
# Route violations
# ------------------------------------------------------------------

def test_violations_counted():
    assert reports.route_violations(VIOLATION + SPACING) == 2
    assert reports.route_violations(SPACING + VIOLATION + VIOLATION) == 3


def test_empty_route_report_has_none():
    assert reports.route_violations("") == 0


def test_garbled_route_line_fails():
    with pytest.raises(reports.ReportError, match="unparsed"):
        reports.route_violations(VIOLATION + "[ERROR DRT-0001] out of memory\n")


# ------------------------------------------------------------------
# Script
# ------------------------------------------------------------------

def run_script(tmp_path, slack, route):
    paths = []
    for name, text in (("slack.rpt", slack), ("route.rpt", route)):
        path = tmp_path / name
        if text is not None:
            path.write_text(text)
        paths.append(str(path))
    return subprocess.run([sys.executable, str(ROOT / "flow" / "reports.py"), *paths],
                          capture_output=True, text=True)


def test_script_prints_the_figures(tmp_path):
    run = run_script(tmp_path, SLOW + FAST, VIOLATION)
    assert run.returncode == 0, run.stderr
    assert run.stdout == ("setup_slack_ns = 0.2611\nhold_slack_ns = 0.1086\n"
                          "route_violations = 1\n")


def test_missing_slack_report_fails(tmp_path):
    run = run_script(tmp_path, None, "")
    assert run.returncode != 0
    assert "slack_ns" not in run.stdout


def test_missing_route_report_fails(tmp_path):
    run = run_script(tmp_path, SLOW + FAST, None)
    assert run.returncode != 0
    assert "route_violations" not in run.stdout


def test_garbled_slack_report_fails(tmp_path):
    run = run_script(tmp_path, "worst slack max 0.2\n", "")
    assert run.returncode != 0
    assert "slack_ns" not in run.stdout
