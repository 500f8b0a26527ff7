#!/usr/bin/env python3
"""Worst slacks and violations of the routed control logic, from the flow's route log and timing reports."""

import argparse
import re
import sys

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def value_lines(text, label, pattern, path):
    """The value of every line that begins with label, where each such line must match pattern."""
    values = []
    for line in text.splitlines():
        line = line.strip()
        if not line.startswith(label):
            continue
        match = re.fullmatch(pattern, line)
        if not match:
            raise ReportError(f"{path}: no value in '{line}'")
        values.append(match.group(1))
    if not values:
        raise ReportError(f"{path}: no line with '{label}'")
    return values


def route_violations(text, path):
    """Router DRC plus antenna nets, from the last count of each in the detailed routing log."""
    drc = value_lines(text, "[INFO DRT-0199]",
                      r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", path)
    antenna = value_lines(text, "[INFO ANT-0002]",
                          r"\[INFO ANT-0002\] Found (\d+) net violations\.", path)
    return int(drc[-1]) + int(antenna[-1])


def corner_slacks(text, path):
    """Corner name and its worst setup and hold slacks in ns."""
    corner = value_lines(text, "corner ", r"corner (\S+)", path)
    setup = value_lines(text, "worst slack max", rf"worst slack max ({NUMBER})", path)
    hold = value_lines(text, "worst slack min", rf"worst slack min ({NUMBER})", path)
    if len(corner) != 1 or len(setup) != 1 or len(hold) != 1:
        raise ReportError(f"{path}: more than one corner or worst slack")

    # a slack this large stands for no constrained path
    slacks = float(setup[0]), float(hold[0])
    if any(abs(slack) >= 1e20 for slack in slacks):
        raise ReportError(f"{path}: no constrained path")
    return corner[0], *slacks


def read(path):
    try:
        with open(path) as report:
            return report.read()
    except OSError as error:
        raise ReportError(f"{path}: {error.strerror}") from error


def figures(route_log, timing_reports):
    violations = route_violations(read(route_log), route_log)

    corners = {}
    for path in timing_reports:
        corner, setup, hold = corner_slacks(read(path), path)
        if corner in corners:
            raise ReportError(f"{path}: corner {corner} timed twice")
        corners[corner] = (setup, hold)

    setup = min(slacks[0] for slacks in corners.values())
    hold = min(slacks[1] for slacks in corners.values())
    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "violations": violations}


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("route_log", help="ORFS detailed routing log (5_2_route.log)")
    parser.add_argument("timing", nargs="+", help="timing report of one corner")
    args = parser.parse_args()

    try:
        result = figures(args.route_log, args.timing)
    except ReportError as error:
        print(f"flow_figures: {error}", file=sys.stderr)
        return 1

    print(f"setup_slack_ns = {result['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {result['hold_slack_ns']:.4f}")
    print(f"violations = {result['violations']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
