#!/usr/bin/env python3
import math
import re
import sys
from pathlib import Path

CORNERS = ("slow", "fast")
USAGE = "usage: figures.py REPORTS_DIR LOG_DIR"


class ReportError(Exception):
    pass


def read(path):
    path = Path(path)
    if not path.is_file():
        raise ReportError(f"{path}: missing")
    return path.read_text()


# SLACK
def table_slack(text, name="report"):
    """Worst slack of an OpenSTA slack_only table (one row a path group)."""
    lines = [line.strip() for line in text.splitlines() if line.strip()]
    if len(lines) < 3 or not re.fullmatch(r"Group\s+Slack", lines[0]) or not re.fullmatch(r"-+", lines[1]):
        raise ReportError(f"{name}: no slack table")
    slacks = []
    for line in lines[2:]:
        match = re.fullmatch(r"(\S+)\s+(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)", line)
        if not match:
            raise ReportError(f"{name}: unreadable line {line!r}")
        value = float(match.group(2))
        if not math.isfinite(value):
            raise ReportError(f"{name}: slack {line!r}")
        slacks.append(value)
    return min(slacks)


def worst_slack(reports, check):
    return min(table_slack(read(reports / f"7_{check}_{corner}.rpt"), f"{check} at {corner}")
               for corner in CORNERS)


# CONSTRAINTS
def check_setup_clean(text):
    """check_setup prints nothing when every endpoint is constrained."""
    if text.strip():
        raise ReportError("check_setup: " + text.strip().splitlines()[0])


# ROUTING
def drc_count(report, log):
    """Routing DRC of the last detailed route, which the report and the log must agree on."""
    in_report = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    in_log = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not in_log:
        raise ReportError("route log: no violation count")
    if int(in_log[-1]) != in_report:
        raise ReportError(f"route: log counts {in_log[-1]} violations, report {in_report}")
    return in_report


def antenna_count(text):
    match = re.fullmatch(r"antenna net violations: (\d+)", text.strip())
    if not match:
        raise ReportError("antenna report: unreadable")
    return int(match.group(1))


def figures(reports, logs):
    reports, logs = Path(reports), Path(logs)
    check_setup_clean(read(reports / "7_check_setup.rpt"))
    return {
        "setup_slack_ns": worst_slack(reports, "setup"),
        "hold_slack_ns": worst_slack(reports, "hold"),
        "violations": drc_count(read(reports / "5_route_drc.rpt"), read(logs / "5_2_route.log"))
        + antenna_count(read(reports / "7_antenna.rpt")),
    }


def main(argv):
    if len(argv) != 3:
        print(USAGE, file=sys.stderr)
        return 2
    try:
        values = figures(argv[1], argv[2])
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"violations = {values['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
