# ----------------------------------------------------------------------------
# bist_reports.py: slack, violation and area figures of the flow
# ----------------------------------------------------------------------------

import argparse
import json
import math
import re
import sys

CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# A slack this large means that no path was timed (OpenSTA reports 1e39)
NO_PATH_NS = 1.0e3

ROUTE_KEY = "detailedroute__route__drc_errors"

SLACK = re.compile(r"^slack (setup|hold) (slow|fast) (\S+)$")
COUNT = re.compile(r"^cells (\d+)$")
AREA = re.compile(r"^area (\S+)$")


class ReportError(Exception):
    pass


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ReportError(f"{what}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise ReportError(f"{what}: {text}")
    return value


# ----------------------------------------------------------------------------
# OpenROAD timing log
# ----------------------------------------------------------------------------

def read_timing(text):
    """Slacks by (check, corner), cell count and area from bist_timing.tcl."""
    lines = [line.strip() for line in text.splitlines()]
    try:
        begin = lines.index("check_setup begin")
        end = lines.index("check_setup end")
    except ValueError:
        raise ReportError("check_setup section missing") from None
    unconstrained = [line for line in lines[begin + 1:end] if line]
    if end < begin or unconstrained:
        raise ReportError("check_setup reports: " + "; ".join(unconstrained[:5]))

    slacks = {}
    cells = area = None
    for line in lines[end + 1:]:
        if match := SLACK.match(line):
            key = (match[1], match[2])
            if key in slacks:
                raise ReportError(f"slack {key} printed twice")
            slacks[key] = number(match[3], f"{match[1]} slack at {match[2]}")
        elif match := COUNT.match(line):
            cells = int(match[1])
        elif match := AREA.match(line):
            area = number(match[1], "area")

    for check in CHECKS:
        for corner in CORNERS:
            if (check, corner) not in slacks:
                raise ReportError(f"{check} slack at {corner} missing")
            if abs(slacks[check, corner]) >= NO_PATH_NS:
                raise ReportError(f"{check} slack at {corner}: no path timed")
    if cells is None or cells <= 0:
        raise ReportError("cell count missing")
    if area is None or area <= 0:
        raise ReportError("area missing")
    return slacks, cells, area


def worst(slacks, check):
    return min(slacks[check, corner] for corner in CORNERS)


# ----------------------------------------------------------------------------
# Detailed routing metrics
# ----------------------------------------------------------------------------

def read_violations(text):
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise ReportError(f"route metrics: {error}") from None
    value = metrics.get(ROUTE_KEY) if isinstance(metrics, dict) else None
    if not isinstance(value, int) or isinstance(value, bool) or value < 0:
        raise ReportError(f"route metrics: no count under {ROUTE_KEY}")
    return value


# ----------------------------------------------------------------------------
# Command line
# ----------------------------------------------------------------------------

def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("timing_log")
    parser.add_argument("route_json")
    args = parser.parse_args(argv)

    try:
        with open(args.timing_log) as file:
            slacks, cells, area = read_timing(file.read())
        with open(args.route_json) as file:
            violations = read_violations(file.read())
    except (OSError, ReportError) as error:
        print(f"bist_reports: {error}", file=sys.stderr)
        return 1

    for corner in CORNERS:
        print(f"# {corner}: setup {slacks['setup', corner]:.4f} ns, "
              f"hold {slacks['hold', corner]:.4f} ns")
    print(f"setup_slack_ns = {worst(slacks, 'setup'):.4f}")
    print(f"hold_slack_ns = {worst(slacks, 'hold'):.4f}")
    print(f"route_violations = {violations}")
    print(f"cell_count = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
