#!/usr/bin/env python3
"""Worst value of each ac row over the crossings of a sweep, from its spec/values.csv."""

import argparse
import csv
import math
import re
import sys
from pathlib import Path

# row, sense, unit: the worst is the least, the greatest, or the farthest from a centre
ROWS = [
    ("phase_variation", "greatest", "deg"),
    ("max_gain", "least", "dB"),
    ("gain_range", "least", "dB"),
    ("range_step", 6.0, "dB"),
    ("step_error", "greatest", "dB"),
]
GAP = re.compile(r"^range_gap_deg\s*=\s*(\S+)\s*$", re.M)


class GridError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise GridError(f"{where}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise GridError(f"{where}: {text!r} is not finite")
    return value


def read_values(path):
    """Each ac row's value at each crossing, from one values.csv."""
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value"} - set(reader.fieldnames or [])
        if missing:
            raise GridError(f"{path}: no column {', '.join(sorted(missing))}")
        values = {}
        for line, record in enumerate(reader, start=2):
            row, where = record["row"], record["where"]
            if row is None or where is None or record["value"] is None:
                raise GridError(f"{path}:{line}: short line")
            if " sample " in where:
                continue
            values.setdefault(row, {})[where] = number(record["value"], f"{path}:{line}")
    for row, *_ in ROWS:
        if not values.get(row):
            raise GridError(f"{path}: no {row} row")
    return values


def read_gaps(run, crossings):
    """Range gap of each crossing from the ac bench's post.log files, where the run kept them."""
    gaps = {}
    for log in sorted(Path(run).glob("ac/*/post.log")):
        if log.parent.name not in crossings:
            continue
        found = GAP.search(log.read_text())
        if found:
            gaps[log.parent.name] = abs(number(found.group(1), str(log)))
    return gaps


def ranked(by_crossing, sense):
    """Crossings from the worst to the best."""
    if sense == "least":
        key = lambda item: item[1]
    elif sense == "greatest":
        key = lambda item: -item[1]
    else:
        key = lambda item: -abs(item[1] - sense)
    return sorted(by_crossing.items(), key=key)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("values", type=Path, help="spec/values.csv of a signoff sim run")
    parser.add_argument("--top", type=int, default=8, help="worst crossings of phase variation to list")
    args = parser.parse_args()

    try:
        values = read_values(args.values)
        gaps = read_gaps(args.values.parent, values["phase_variation"])
    except (OSError, GridError, csv.Error) as error:
        print(f"grid_worst: {error}", file=sys.stderr)
        return 1

    rows = list(ROWS)
    if gaps:
        values["range_gap"] = gaps
        rows.append(("range_gap", "greatest", "deg"))

    print(f"{'row':<16} {'worst':>9}  {'unit':<4} crossing")
    for row, sense, unit in rows:
        crossing, value = ranked(values[row], sense)[0]
        print(f"{row:<16} {value:>9.4g}  {unit:<4} {crossing}")

    print(f"\nphase_variation, {args.top} worst of {len(values['phase_variation'])} crossings")
    for crossing, value in ranked(values["phase_variation"], "greatest")[:args.top]:
        print(f"{value:>9.4g}  deg  {crossing}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
