#!/usr/bin/env python3
"""Place the gain DAC's string taps from a measured share table."""

import argparse
import sys

import numpy as np

CODES = 16
LABEL = "* string, written by tools/dac_taps.py"

# res_high_po model terms (body sheet, head, width and length offsets)
SHEET = 325.0
HEAD = 345.8312
WIDTH_OFFSET = -0.001
HEAD_WIDTH_OFFSET = 0.1558
LENGTH_OFFSET = 0.247


def read_table(path):
    try:
        data = np.loadtxt(path, comments="#", ndmin=2)
    except (OSError, ValueError) as error:
        sys.exit(f"dac_taps: cannot read {path}: {error}")
    if data.shape[0] < 4 or data.shape[1] < 2:
        sys.exit(f"dac_taps: {path} needs two columns (gate difference, share) and at least four rows")
    difference, share = data[:, 0], data[:, 1]
    if not np.all(np.isfinite(difference)) or not np.all(np.isfinite(share)):
        sys.exit(f"dac_taps: {path} holds a value that is not a number")
    order = np.argsort(difference)
    return difference[order], share[order]


def gate_differences(difference, share, top_share, step_db, reach=0.25):
    """Gate difference of every code, code 15 at top_share, step_db lower per code.

    The share is interpolated as a logistic, log(share / (1 - share)), and runs straight on past
    either end of the table by at most reach times the table's width, so a code range that grew
    can be placed and measured again.
    """
    targets = top_share * 10.0 ** (-step_db * (CODES - 1 - np.arange(CODES)) / 20.0)
    if np.any(np.diff(share) <= 0):
        sys.exit("dac_taps: share does not rise monotonically with gate difference")
    if share.min() <= 0 or share.max() >= 1 or top_share >= 1:
        sys.exit("dac_taps: every share must lie between 0 and 1")
    logit, wanted = np.log(share / (1 - share)), np.log(targets / (1 - targets))
    found = np.interp(wanted, logit, difference)

    # straight on past the ends
    below, above = wanted < logit[0], wanted > logit[-1]
    slope_low = (difference[1] - difference[0]) / (logit[1] - logit[0])
    slope_high = (difference[-1] - difference[-2]) / (logit[-1] - logit[-2])
    found[below] = difference[0] + slope_low * (wanted[below] - logit[0])
    found[above] = difference[-1] + slope_high * (wanted[above] - logit[-1])
    width = difference[-1] - difference[0]
    if found.min() < difference[0] - reach * width or found.max() > difference[-1] + reach * width:
        sys.exit(f"dac_taps: shares {targets.min():.4f} to {targets.max():.4f} reach too far past "
                 f"the table ({share.min():.4f} to {share.max():.4f})")
    return targets, found


def segment_ohms(width, length):
    effective = width + WIDTH_OFFSET
    return HEAD / (effective + HEAD_WIDTH_OFFSET) + SHEET * (length + LENGTH_OFFSET) / effective


def length_for(width, ohms):
    effective = width + WIDTH_OFFSET
    return (ohms - HEAD / (effective + HEAD_WIDTH_OFFSET)) * effective / SHEET - LENGTH_OFFSET


def string_lines(differences, span, current, width, min_length):
    """Segments from the low replica gate (0) to the high one (1)."""
    half = differences / (2.0 * span)
    if np.any(np.abs(half) >= 0.5):
        sys.exit(f"dac_taps: a code's gate difference reaches the span ({np.abs(differences).max():.4f} V "
                 f"against {span:.4f} V), so the replicas must be spread further apart")
    nodes = [("low", 0.0), ("high", 1.0)]
    for code in range(CODES):
        nodes.append((f"load{code}", 0.5 + half[code]))
        nodes.append((f"dump{code}", 0.5 - half[code]))
    nodes.sort(key=lambda node: node[1])
    total = span / current
    lines = [f"* span {span:.4f} V at typical, {total / 1e3:.2f} kohm"]
    # coincident taps keep a 0.1% segment between them
    lines += segment_lines(nodes, total, width, min_length, least_share=1e-3)
    return lines, total


def segment_lines(nodes, total, width, min_length, least_share):
    """Resistors between neighbouring (node, share of the string) taps, sorted by share."""
    lines = []
    for index, ((lower, start), (upper, stop)) in enumerate(zip(nodes, nodes[1:])):
        ohms = max(stop - start, least_share) * total

        # short segments become parallel copies, because the head resistance sets a floor
        parallel = 1
        while length_for(width, ohms * parallel) < min_length:
            parallel += 1
        length = round(length_for(width, ohms * parallel), 2)
        for copy in range(parallel):
            name = f"XRS{index}" + (chr(ord("a") + copy) if parallel > 1 else "")
            lines.append(f"{name} {lower} {upper} vss sky130_fd_pr__res_high_po w={width} l={length}")
    return lines


def string_place(path):
    """The netlist's lines, and where its string lines start and stop."""
    with open(path) as handle:
        text = handle.read().split("\n")
    try:
        start = text.index(LABEL) + 1
    except ValueError:
        sys.exit(f"dac_taps: label '{LABEL}' not found in {path}")
    stop = start
    while stop < len(text) and text[stop].strip():
        stop += 1
    return text, start, stop


def current_lines(path):
    text, start, stop = string_place(path)
    return text[start:stop]


def rewrite(path, lines):
    text, start, stop = string_place(path)
    text[start:stop] = lines
    with open(path, "w") as handle:
        handle.write("\n".join(text))


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="measured gate difference (V) and share, one pair a row")
    parser.add_argument("--span", type=float, required=True, help="replica gate difference at typical (V)")
    parser.add_argument("--current", type=float, default=20e-6, help="string current at typical (A)")
    parser.add_argument("--top-share", type=float, default=0.92, help="share at code 15")
    parser.add_argument("--step-db", type=float, default=0.75)
    parser.add_argument("--width", type=float, default=5.7, help="res_high_po width (um)")
    parser.add_argument("--min-length", type=float, default=1.0, help="shortest segment (um)")
    parser.add_argument("--netlist", help="DAC netlist whose string lines are replaced")
    parser.add_argument("--check", metavar="NETLIST", help="fail unless NETLIST already holds these string lines")
    args = parser.parse_args()
    if args.span <= 0 or args.current <= 0:
        sys.exit("dac_taps: span and current must be positive")

    difference, share = read_table(args.table)
    targets, differences = gate_differences(difference, share, args.top_share, args.step_db)
    lines, total = string_lines(differences, args.span, args.current, args.width, args.min_length)

    if args.check:
        if current_lines(args.check) != lines:
            sys.exit(f"dac_taps: the string in {args.check} differs from the one the table gives")
        print(f"{args.check} holds the string that {args.table} gives")
        return

    print(f"# string {total:.0f} ohm, span {args.span:.4f} V")
    print("# code share share_db gate_difference_v")
    for code in range(CODES):
        print(f"{code:2d} {targets[code]:.4f} {20 * np.log10(targets[code]):+.2f} {differences[code]:+.5f}")
    if args.netlist:
        rewrite(args.netlist, lines)
    else:
        print("\n".join(lines))


if __name__ == "__main__":
    main()
