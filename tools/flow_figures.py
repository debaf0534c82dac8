#!/usr/bin/env python3
"""Crusa flow figures"""

import argparse
import math
import re
import sys
from pathlib import Path

CORNER_FIGURES = ("setup_slack_ns", "hold_slack_ns", "slew_violations",
                  "capacitance_violations", "fanout_violations", "antenna_violations")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def route_violations(report, log):
    """Violations of the final detailed route, from its report, checked against its log."""
    count = 0
    for number, line in enumerate(report.splitlines(), 1):
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not (line[0].isspace() and count):
            raise ValueError(f"DRC report line {number} is not a violation: {line!r}")

    # An empty report is only clean when the router's last iteration says so
    logged = ROUTE_COUNT.findall(log)
    if not logged:
        raise ValueError("the route log gives no count of violations")
    if int(logged[-1]) != count:
        raise ValueError(f"the DRC report lists {count} violations, the route log {logged[-1]}")
    return count


def read_corner(text):
    """One corner's figures, each exactly once."""
    values = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        name, separator, number = line.partition(" = ")
        if not separator or name not in CORNER_FIGURES:
            raise ValueError(f"unexpected line {line!r}")
        if name in values:
            raise ValueError(f"{name} is given twice")
        try:
            value = float(number)
        except ValueError:
            raise ValueError(f"{name} is not a number: {number!r}") from None
        if not math.isfinite(value):
            raise ValueError(f"{name} is not finite: {number}")
        # OpenSTA gives a slack of about 1e30 where no path is timed
        if name.endswith("_ns") and abs(value) > 1e6:
            raise ValueError(f"{name} has no timed path: {number}")
        if name.endswith("_violations") and (value < 0 or value != int(value)):
            raise ValueError(f"{name} is not a count: {number}")
        values[name] = value

    missing = [name for name in CORNER_FIGURES if name not in values]
    if missing:
        raise ValueError(f"missing {', '.join(missing)}")
    return values


def figures(route, corners):
    """The three figures from the route's count and each corner's figures."""
    if not corners:
        raise ValueError("no corner was timed")

    # Violations are the final route's DRC entries and the layout's antenna violations,
    # counted once, and the slew, capacitance and fanout violations of each corner
    violations = route + max(int(corner["antenna_violations"]) for corner in corners)
    for corner in corners:
        violations += sum(int(corner[name]) for name in
                          ("slew_violations", "capacitance_violations", "fanout_violations"))

    return {
        "violations": violations,
        "setup_slack_ns": min(corner["setup_slack_ns"] for corner in corners),
        "hold_slack_ns": min(corner["hold_slack_ns"] for corner in corners),
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", type=Path, required=True, help="final detailed route's DRC report")
    parser.add_argument("--route-log", type=Path, required=True, help="detailed route's log")
    parser.add_argument("corners", type=Path, nargs="+", help="each corner's figures")
    args = parser.parse_args(argv)

    try:
        route = route_violations(args.drc.read_text(), args.route_log.read_text())
        corners = []
        for path in args.corners:
            try:
                corners.append(read_corner(path.read_text()))
            except ValueError as error:
                raise ValueError(f"{path.name}: {error}") from None
        found = figures(route, corners)
    except (OSError, ValueError) as error:
        fail(str(error))

    print(f"violations = {found['violations']}")
    print(f"setup_slack_ns = {found['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {found['hold_slack_ns']:.4f}")


if __name__ == "__main__":
    main()
