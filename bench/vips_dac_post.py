#!/usr/bin/env python3
"""Figures of the interpolator DAC bench: tap error against the split table, and settling."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import vips_taps  # noqa: E402

SELECT_EDGE = 20e-9
SIGN_EDGE = 120e-9
STOP = 220e-9
TOLERANCE = 0.5e-3


def read_taps(path):
    """Gate difference (upper less lower) of select lines 1 to 32 from the bench's taps.dat."""
    try:
        row = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    values = row[0, 1::2]
    if values.size != 64 or not np.all(np.isfinite(values)):
        raise ValueError(f"{path}: 64 tap voltages expected, {values.size} found")
    return values[0::2] - values[1::2]


def tap_errors(differences, table, column):
    """Worst gate difference error (V) and worst weight error of the 32 levels at one corner."""
    if column not in table or column == "weight":
        raise ValueError(f"the split table has no column {column}")
    wanted = vips_taps.differences(table, column, vips_taps.levels())
    voltage = differences - wanted
    # weights reached, read back through the corner's own curve
    reached = np.tanh(np.interp(differences, table[column], np.arctanh(table["weight"])))
    weight = reached - vips_taps.levels()
    return voltage[np.argmax(np.abs(voltage))], weight[np.argmax(np.abs(weight))]


def settle_time(time, signal, edge, stop, tolerance=TOLERANCE):
    """Time after edge until signal stays within tolerance of its value at stop."""
    inside = (time > edge) & (time <= stop)
    if np.count_nonzero(inside) < 10:
        raise ValueError("too few points after the edge")
    final = signal[inside][-1]
    before = signal[time <= edge]
    if before.size == 0 or abs(final - before[-1]) < 10 * tolerance:
        raise ValueError("no step at the edge")
    outside = time[inside][np.abs(signal[inside] - final) > tolerance]
    return outside.max() - edge if outside.size else 0.0


def read_settle(path):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"cannot read {path}: {error}") from error
    if data.shape[1] != 4 or data[-1, 0] < STOP * 0.99:
        raise ValueError(f"{path}: a transient of v(i_pos) and v(i_neg) to {STOP * 1e9:.0f} ns expected")
    return data[:, 0], data[:, 1] - data[:, 3]


def main():
    parser = argparse.ArgumentParser(description=__doc__.split("\n")[0])
    parser.add_argument("table", help="split table the taps were placed on")
    parser.add_argument("--corner", default=os.environ.get("SIGNOFF_CORNER"))
    parser.add_argument("--run", default=os.environ.get("SIGNOFF_DIR", "."), help="folder of the bench run")
    args = parser.parse_args()
    try:
        if not args.corner:
            raise ValueError("no corner given")
        table = vips_taps.read_table(args.table)
        voltage, weight = tap_errors(read_taps(Path(args.run) / "taps.dat"), table, args.corner)
        time, difference = read_settle(Path(args.run) / "settle.dat")
        select = settle_time(time, difference, SELECT_EDGE, SIGN_EDGE)
        sign = settle_time(time, difference, SIGN_EDGE, STOP)
    except ValueError as error:
        sys.exit(f"vips_dac_post: {error}")
    print(f"tap_error_mv = {1000 * voltage:.4f}")
    print(f"weight_error = {weight:.5f}")
    print(f"settle_select_ns = {1e9 * select:.2f}")
    print(f"settle_sign_ns = {1e9 * sign:.2f}")


if __name__ == "__main__":
    main()
