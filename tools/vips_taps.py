#!/usr/bin/env python3
"""Place the interpolator DAC's string taps from a measured split table."""

import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from dac_taps import segment_lines  # noqa: E402

COLUMNS = ["weight", "tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot", "mean"]
WEIGHTS = np.round(np.arange(0.0, 0.951, 0.05), 2)
TOP = 0.9
MAGNITUDES = 4
PHASES = 8
BEGIN = "* string, written by tools/vips_taps.py"
END = "* end of string"


def levels():
    """Weight of every nonzero select line, index 1 + 8*m + j."""
    return np.array([TOP * 10.0 ** (-m / 10.0) * abs(np.cos(np.radians(j * 11.25)))
                     for m in range(MAGNITUDES) for j in range(PHASES)])


def read_table(path):
    """The split table as a dict of columns; raises ValueError on anything malformed."""
    try:
        lines = Path(path).read_text().splitlines()
    except OSError as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    header = [line for line in lines if line.startswith("#")]
    names = None
    for line in header:
        words = line.lstrip("#").split()
        if words and words[0] == "weight":
            names = words
    if names != COLUMNS:
        raise ValueError(f"{path}: header must name the columns {' '.join(COLUMNS)}")
    rows = []
    for number, line in enumerate(lines, 1):
        if not line.strip() or line.startswith("#"):
            continue
        try:
            values = [float(word) for word in line.split()]
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from error
        if len(values) != len(COLUMNS):
            raise ValueError(f"{path}:{number}: {len(values)} columns, {len(COLUMNS)} expected")
        rows.append(values)
    data = np.array(rows)
    if data.shape[0] != len(WEIGHTS) or not np.allclose(data[:, 0], WEIGHTS, atol=1e-6):
        raise ValueError(f"{path}: weights must run from 0.0 to 0.95 in steps of 0.05")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: a value is not a number")
    table = {name: data[:, index] for index, name in enumerate(COLUMNS)}
    for name in COLUMNS[1:]:
        if abs(table[name][0]) > 1e-3 or np.any(np.diff(table[name]) <= 0):
            raise ValueError(f"{path}: column {name} must start at zero and rise with the weight")
    return table


def differences(table, column, weights):
    """Gate difference of each weight from one column of the table.

    The table is interpolated against atanh(w), on which a split near weak inversion is a
    straight line, so the 0.05 grid gives the levels between its rows to well under a mV.
    """
    weights = np.asarray(weights, dtype=float)
    if np.any(weights < 0) or np.any(weights > table["weight"][-1]):
        raise ValueError("weight outside the table")
    return np.interp(np.arctanh(weights), np.arctanh(table["weight"]), table[column])


def string_lines(half, span, current, width, min_length):
    """Segments from the low replica gate to the high one, taps at 0.5 +/- half[n] / span."""
    half = np.asarray(half, dtype=float)
    if np.any(half <= 0) or np.any(half >= span / 2):
        raise ValueError(f"a tap lies outside the span ({2 * half.max():.4f} V against {span:.4f} V)")
    nodes = [("low", 0.0), ("centre", 0.5), ("high", 1.0)]
    for index, value in enumerate(half, 1):
        nodes.append((f"upper{index}", 0.5 + value / span))
        nodes.append((f"lower{index}", 0.5 - value / span))
    nodes.sort(key=lambda node: node[1])
    total = span / current
    lines = [f"* span {span:.4f} V at typical, {total / 1e3:.3f} kohm"]
    return lines + segment_lines(nodes, total, width, min_length, least_share=1e-4)


def string_place(text, path):
    lines = text.split("\n")
    try:
        start = lines.index(BEGIN) + 1
        stop = lines.index(END, start)
    except ValueError as error:
        raise ValueError(f"{path}: markers '{BEGIN}' and '{END}' not found in order") from error
    return lines, start, stop


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="split table: weight, gate difference at each corner, mean")
    parser.add_argument("--span", type=float, required=True, help="replica span at typical (V)")
    parser.add_argument("--current", type=float, default=40e-6, help="string current at typical (A)")
    parser.add_argument("--width", type=float, default=10.0, help="res_high_po width (um)")
    parser.add_argument("--min-length", type=float, default=1.0, help="shortest segment (um)")
    parser.add_argument("--netlist", help="DAC netlist whose string lines are replaced")
    parser.add_argument("--check", metavar="NETLIST", help="fail unless NETLIST already holds this string")
    args = parser.parse_args()

    try:
        if args.span <= 0 or args.current <= 0:
            raise ValueError("span and current must be positive")
        table = read_table(args.table)
        wanted = differences(table, "mean", levels())
        lines = string_lines(wanted / 2, args.span, args.current, args.width, args.min_length)
        target = args.check or args.netlist
        if target:
            text, start, stop = string_place(Path(target).read_text(), target)
    except (ValueError, OSError) as error:
        sys.exit(f"vips_taps: {error}")

    if args.check:
        if text[start:stop] != lines:
            sys.exit(f"vips_taps: the string in {args.check} differs from the one {args.table} gives")
        print(f"{args.check} holds the string that {args.table} gives")
        return

    print("# select weight gate_difference_v")
    for index, (weight, difference) in enumerate(zip(levels(), wanted), 1):
        print(f"{index:2d} {weight:.4f} {difference:.5f}")
    if args.netlist:
        text[start:stop] = lines
        Path(args.netlist).write_text("\n".join(text))
    else:
        print("\n".join(lines))


if __name__ == "__main__":
    main()
