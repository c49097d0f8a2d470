#!/usr/bin/env python3
"""Share table of the gain DAC from a channel ac run: each code's gate difference and its measured share."""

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


def main():
    parser = argparse.ArgumentParser(description=__doc__.split(":")[0])
    parser.add_argument("folder", help="run folder of the ac bench")
    parser.add_argument("--netlist", default="ip/dac.spice")
    parser.add_argument("--span", type=float, required=True, help="replica gate difference at typical (V)")
    parser.add_argument("--top-share", type=float, default=0.92, help="share given to code 15")
    args = parser.parse_args()

    try:
        places = tap_positions(Path(args.netlist).read_text())
        responses, frequencies = figures.read_ac_folder(args.folder)
    except (OSError, ValueError) as error:
        sys.exit(f"dac_share: {error}")
    centre = figures.frequency_index(frequencies)
    gains = figures.gain_db(responses[figures.setting_index(1, 0):figures.setting_index(1, CODES), centre])

    print(f"# made by tools/dac_share.py from the high range of {args.folder}")
    print("# gate_difference_v share")
    for code in range(CODES):
        difference = args.span * (places[f"load{code}"] - places[f"dump{code}"])
        share = args.top_share * 10.0 ** ((gains[code] - gains[-1]) / 20.0)
        print(f"{difference:+.6f} {share:.6f}")


if __name__ == "__main__":
    main()
