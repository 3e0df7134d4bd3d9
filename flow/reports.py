#!/usr/bin/env python3
# ------------------------------------------------------------------
# reports.py  worst slack and route violations of the flow
# ------------------------------------------------------------------

import pathlib
import re
import sys

CORNERS = ("slow", "fast")

SLACK_LINE = re.compile(r"^worst slack (max|min) (-?\d+(?:\.\d+)?(?:e[-+]?\d+)?)$")
VIOLATION_LINES = (
    re.compile(r"^violation type: \S.*$"),
    re.compile(r"^srcs:.*$"),
    re.compile(r"^comment:.*$"),
    re.compile(r"^congestion information:.*$"),
    re.compile(r"^bbox = \(.*\) on Layer \S+$"),
)


class ReportError(Exception):
    pass


def read(path):
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    return path.read_text()


# ------------------------------------------------------------------
# Slack of each corner
# ------------------------------------------------------------------

def corner_slack(text):
    """{corner: {"setup": ns, "hold": ns}} from the corner slack report."""
    found = {}
    corner = None
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        heading = re.match(r"^corner (\S+)$", line)
        if heading:
            corner = heading.group(1)
            if corner in found:
                raise ReportError(f"corner {corner} is reported twice")
            found[corner] = {}
            continue
        slack = SLACK_LINE.match(line)
        if not slack or corner is None:
            raise ReportError(f"unparsed line in the slack report: {line!r}")
        check = "setup" if slack.group(1) == "max" else "hold"
        if check in found[corner]:
            raise ReportError(f"{check} slack of corner {corner} is reported twice")
        found[corner][check] = float(slack.group(2))

    for corner in CORNERS:
        for check in ("setup", "hold"):
            if check not in found.get(corner, {}):
                raise ReportError(f"no {check} slack for corner {corner}")
    return found


def worst_slack(text):
    """Worst setup and hold slack over the corners, in ns."""
    slack = corner_slack(text)
    return (min(slack[corner]["setup"] for corner in CORNERS),
            min(slack[corner]["hold"] for corner in CORNERS))


# ------------------------------------------------------------------
# Detailed router violations
# ------------------------------------------------------------------

def route_violations(text):
    """Violations listed in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        line = line.strip()
        if not line:
            continue
        if not any(pattern.match(line) for pattern in VIOLATION_LINES):
            raise ReportError(f"unparsed line in the route report: {line!r}")
        if line.startswith("violation type:"):
            count += 1
    return count


# ------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------

def main(arguments):
    if len(arguments) != 2:
        print("usage: reports.py SLACK_REPORT ROUTE_REPORT", file=sys.stderr)
        return 2
    status = 0
    try:
        setup, hold = worst_slack(read(arguments[0]))
        print(f"setup_slack_ns = {setup:.4f}")
        print(f"hold_slack_ns = {hold:.4f}")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    try:
        print(f"route_violations = {route_violations(read(arguments[1]))}")
    except ReportError as error:
        print(f"error: {error}", file=sys.stderr)
        status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
