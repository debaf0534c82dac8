#!/usr/bin/env python3
"""Crusa logic power figures"""

import argparse
import math
import re
import sys
from pathlib import Path

GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad", "Total")
ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)%$")
ORIGIN = re.compile(r"^(\w+)\s+(\d+)$")
RULE = re.compile(r"^-+$")
HEADER = ("Group Internal Switching Leakage Total", "Power Power Power Power (Watts)")


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or value < 0:
        raise ValueError(f"{what} is not a power: {text!r}")
    return value


def read_annotation(lines):
    """Pins by origin of their activity, and the lines after the list of unannotated pins."""
    origins = {}
    for index, line in enumerate(lines):
        if line == "Unannotated pins:":
            rest = lines[index + 1:]
            unlisted = 0
            while unlisted < len(rest) and rest[unlisted].startswith(" "):
                unlisted += 1
            if unlisted != origins.get("unannotated", 0):
                raise ValueError(f"{origins.get('unannotated', 0)} pins are unannotated, "
                                 f"{unlisted} listed")
            return origins, rest[unlisted:]
        match = ORIGIN.match(line)
        if not match:
            raise ValueError(f"unexpected line in the activity annotation: {line!r}")
        if match[1] in origins:
            raise ValueError(f"the origin {match[1]} is given twice")
        origins[match[1]] = int(match[2])
    raise ValueError("no activity annotation was reported")


def read_power(lines):
    """Each group's internal, switching, leakage and total power in watts."""
    rows = {}
    header = 0
    for line in lines:
        if not line.strip() or RULE.match(line):
            continue
        words = " ".join(line.split())
        if header < len(HEADER) and words == HEADER[header]:
            header += 1
            continue
        if rows.get("Total") and re.fullmatch(r"(\d+(\.\d+)?% ?){3}", words):
            continue
        match = ROW.match(line.rstrip())
        if header < len(HEADER) or not match or match[1] not in GROUPS:
            raise ValueError(f"unexpected line in the power report: {line!r}")
        if match[1] in rows:
            raise ValueError(f"the group {match[1]} is given twice")
        rows[match[1]] = [number(text, f"{match[1]} power") for text in match.group(2, 3, 4, 5)]

    missing = [group for group in GROUPS if group not in rows]
    if missing:
        raise ValueError(f"the power report has no {', '.join(missing)}")
    return rows


def figures(text):
    """The logic's power and its parts in nW, from the annotation and power reports."""
    lines = text.splitlines()
    origins, rest = read_annotation(lines)
    if origins.get("unannotated", 0):
        raise ValueError(f"{origins['unannotated']} pins have no activity from the simulation")
    if not origins.get("vcd", 0) and not origins.get("saif", 0):
        raise ValueError("no pin took its activity from the simulation")
    rows = read_power(rest)

    # Check that the parts and columns add up to the total
    total = rows["Total"][3]
    if total <= 0:
        raise ValueError("the total power is zero")
    for group, (internal, switching, leakage, summed) in rows.items():
        if abs(internal + switching + leakage - summed) > 1e-3 * total:
            raise ValueError(f"the {group} row does not add up")
    parts = sum(rows[group][3] for group in GROUPS[:-1])
    if abs(parts - total) > 1e-3 * total:
        raise ValueError("the groups do not add up to the total")
    if rows["Macro"][3] or rows["Pad"][3]:
        raise ValueError("the logic has no macro or pad, but they draw power")

    # Give the leakage apart, and each group without it
    nano = 1e9
    return {
        "p_logic_nw": total * nano,
        "p_sequential_nw": (rows["Sequential"][0] + rows["Sequential"][1]) * nano,
        "p_clock_nw": (rows["Clock"][0] + rows["Clock"][1]) * nano,
        "p_combinational_nw": (rows["Combinational"][0] + rows["Combinational"][1]) * nano,
        "p_leakage_nw": rows["Total"][2] * nano,
    }


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", type=Path, help="activity annotation and power report")
    args = parser.parse_args(argv)

    try:
        found = figures(args.report.read_text())
    except (OSError, ValueError) as error:
        fail(f"{args.report.name}: {error}")

    for name, value in found.items():
        print(f"{name} = {value:.2f}")


if __name__ == "__main__":
    main()
