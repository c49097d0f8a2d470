#!/usr/bin/env python3
"""Share table of the gain DAC from channel ac runs: each code's gate difference and its mean measured share."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from dac_taps import CODES, segment_ohms  # noqa: E402
from model import figures  # noqa: E402

SEGMENT = re.compile(r"^XRS\d+[a-z]?\s+(\w+)\s+(\w+)\s+\w+\s+sky130_fd_pr__res_high_po\s+w=(\S+)\s+l=(\S+)\s*$", re.M)


def tap_positions(text):
    """Each string node's place between the low (0) and high (1) replica gates."""
    conductance = {}
    for lower, upper, width, length in SEGMENT.findall(text):
        key = (lower, upper)
        conductance[key] = conductance.get(key, 0.0) + 1.0 / segment_ohms(float(width), float(length))
    if not conductance:
        raise ValueError("no string segments found")
    places, node = {"low": 0.0}, "low"
    chain = {lower: (upper, 1.0 / g) for (lower, upper), g in conductance.items()}
    while node in chain:
        upper, ohms = chain[node]
        places[upper] = places[node] + ohms
        node = upper
    if node != "high":
        raise ValueError(f"the string stops at {node}, not at high")
    total = places["high"]
    return {name: place / total for name, place in places.items()}


def relative_gains_db(folder):
    """Gain of every code less that of code 15 at 2.44 GHz, one row for each range."""
    responses, frequencies = figures.read_ac_folder(folder)
    centre = figures.frequency_index(frequencies)
    rows = []
    for range_hi in (1, 0):
        gains = figures.gain_db(responses[figures.setting_index(range_hi, 0):figures.setting_index(range_hi, CODES), centre])
        rows.append(gains - gains[-1])
    return np.array(rows)


def mean_shares(folders, top_share):
    """Share of every code from the relative gain averaged in dB over every run and range."""
    if not folders:
        raise ValueError("no ac run folder given")
    relative = np.concatenate([relative_gains_db(Path(folder)) for folder in folders])
    if not np.all(np.isfinite(relative)):
        raise ValueError("a gain is not finite")
    return top_share * 10.0 ** (relative.mean(axis=0) / 20.0)


def main():
    parser = argparse.ArgumentParser(description=__doc__.split(":")[0])
    parser.add_argument("folders", nargs="+", help="run folders of the ac bench, one for each corner")
    parser.add_argument("--netlist", default="ip/dac.spice")
    parser.add_argument("--span", type=float, required=True, help="replica gate difference at typical (V)")
    parser.add_argument("--top-share", type=float, default=0.92, help="share given to code 15")
    args = parser.parse_args()

    try:
        places = tap_positions(Path(args.netlist).read_text())
        shares = mean_shares(args.folders, args.top_share)
    except (OSError, ValueError, figures.FigureError) as error:
        sys.exit(f"dac_share: {error}")

    print(f"# made by tools/dac_share.py, mean of both ranges of {len(args.folders)} ac runs")
    print("# gate_difference_v share")
    for code in range(CODES):
        difference = args.span * (places[f"load{code}"] - places[f"dump{code}"])
        print(f"{difference:+.6f} {shares[code]:.6f}")


if __name__ == "__main__":
    main()
