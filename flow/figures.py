#!/usr/bin/env python3
# ------------------------------------------------------------------------
# figures.py   route and slack figures of the flow
# ------------------------------------------------------------------------

import argparse
import math
import pathlib
import re
import sys


class ReportError(Exception):
    pass


DRC = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
CORNER = re.compile(r"^corner (\S+)\s*$", re.M)
WORST = re.compile(r"^worst slack (max|min) (\S+)\s*$", re.M)
SETUP_PROBLEM = re.compile(r"^Warning: There (is|are) .*$", re.M)


def read(path):
    try:
        return pathlib.Path(path).read_text()
    except OSError as error:
        raise ReportError(f"cannot read {path}: {error.strerror}") from None


# ------------------------------------------------------------------------
# Routing
# ------------------------------------------------------------------------

def route_violations(route_log):
    """DRC count after the last detailed-route pass and antenna nets."""
    drc = DRC.findall(route_log)
    if not drc:
        raise ReportError("route log has no violation count")
    antenna = ANTENNA_NETS.findall(route_log)
    if not antenna:
        raise ReportError("route log has no antenna check")
    return int(drc[-1]), int(antenna[-1])


# ------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------

def worst_slack(report, corner):
    """Setup and hold slack in ns from one corner's timing report."""
    corners = CORNER.findall(report)
    if corners != [corner]:
        raise ReportError(f"report is for corner {corners or 'none'}, expected {corner}")
    problems = SETUP_PROBLEM.findall(report)
    if problems:
        line = SETUP_PROBLEM.search(report).group(0)
        raise ReportError(f"constraints at {corner} are incomplete: {line}")

    slack = {}
    for kind, word in WORST.findall(report):
        if kind in slack:
            raise ReportError(f"two worst {kind} slacks at {corner}")
        try:
            value = float(word)
        except ValueError:
            raise ReportError(f"worst {kind} slack at {corner} is '{word}'") from None
        if not math.isfinite(value):
            raise ReportError(f"worst {kind} slack at {corner} is {word}, no path is timed")
        slack[kind] = value
    for kind in ("max", "min"):
        if kind not in slack:
            raise ReportError(f"no worst {kind} slack at {corner}")
    return slack["max"], slack["min"]


def figures(route_log, slow_report, fast_report):
    drc, antenna = route_violations(route_log)
    lines = [f"route_drc = {drc}", f"route_antenna_nets = {antenna}",
             f"route_violations = {drc + antenna}"]
    for corner, report in (("slow", slow_report), ("fast", fast_report)):
        setup, hold = worst_slack(report, corner)
        lines += [f"setup_slack_{corner}_ns = {setup:.4f}", f"hold_slack_{corner}_ns = {hold:.4f}"]
    return lines


def main():
    parser = argparse.ArgumentParser(description="route and slack figures of the flow")
    parser.add_argument("--route-log", required=True)
    parser.add_argument("--slow", required=True)
    parser.add_argument("--fast", required=True)
    arguments = parser.parse_args()
    try:
        lines = figures(read(arguments.route_log), read(arguments.slow), read(arguments.fast))
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
