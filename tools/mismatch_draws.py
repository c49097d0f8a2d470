#!/usr/bin/env python3
"""Spread of the ac bench's mismatch samples over one or more draws, from their values.csv files."""

import argparse
import csv
import re
import sys
from pathlib import Path

import numpy as np

GAIN_RANGE_ROW = "gain_range_mismatch"
STEP_ERROR_ROW = "step_error_mismatch"
SAMPLE = re.compile(r"^(\S+) sample (\d+)$")


class DrawError(ValueError):
    pass


def read_samples(path, corner="tt"):
    """{row: {sample: value}} of the sampled rows at one corner of a values.csv file."""
    path = Path(path)
    if path.is_dir():
        path = path / "spec" / "values.csv"
    try:
        text = path.read_text()
    except OSError as error:
        raise DrawError(f"{path}: {error.strerror}") from None

    rows = list(csv.DictReader(text.splitlines()))
    if not rows or not {"row", "where", "value"} <= set(rows[0]):
        raise DrawError(f"{path}: not a values.csv file")
    found = {GAIN_RANGE_ROW: {}, STEP_ERROR_ROW: {}}
    for row in rows:
        match = SAMPLE.match(row["where"] or "")
        if row["row"] not in found or not match or match.group(1) != corner:
            continue
        try:
            number = float(row["value"])
        except (TypeError, ValueError):
            raise DrawError(f"{path}: {row['row']} {row['where']} is not a number: {row['value']!r}") from None
        if not np.isfinite(number):
            raise DrawError(f"{path}: {row['row']} {row['where']} is not finite")
        found[row["row"]][int(match.group(2))] = number

    for name, samples in found.items():
        if len(samples) < 2:
            raise DrawError(f"{path}: {name} has {len(samples)} samples at {corner}")
    if set(found[GAIN_RANGE_ROW]) != set(found[STEP_ERROR_ROW]):
        raise DrawError(f"{path}: the two rows hold different samples")
    return found


def spread(samples, limit):
    """Gain range sigma and the step error's mean, sigma and worst sample of one set of samples."""
    gain_range = np.array(list(samples[GAIN_RANGE_ROW].values()))
    step_error = samples[STEP_ERROR_ROW]
    worst = max(step_error, key=step_error.get)
    values = np.array(list(step_error.values()))
    return {
        "samples": len(values),
        "gain_range_sigma_db": float(np.std(gain_range, ddof=1)),
        "step_error_mean_db": float(np.mean(values)),
        "step_error_sigma_db": float(np.std(values, ddof=1)),
        "step_error_worst_db": step_error[worst],
        "worst_sample": worst,
        "holds": bool(np.all(values <= limit)),
    }


def pooled(draws):
    """The samples of every draw together, keyed by draw and sample so that none overwrites another."""
    found = {GAIN_RANGE_ROW: {}, STEP_ERROR_ROW: {}}
    for name, samples in draws.items():
        for row, values in samples.items():
            found[row].update({f"{name} {sample}": value for sample, value in values.items()})
    return found


def table(lines, limit):
    header = ["Draw", "Samples", "Gain range sigma (dB)", "Step error mean (dB)", "Step error sigma (dB)",
              "Worst step error (dB)", "Worst sample", f"Every sample within {limit:g} dB"]
    rows = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    for name, found in lines:
        rows.append(f"| {name} | {found['samples']} | {found['gain_range_sigma_db']:.3f} | "
                    f"{found['step_error_mean_db']:.3f} | {found['step_error_sigma_db']:.3f} | "
                    f"{found['step_error_worst_db']:.3f} | {found['worst_sample']} | "
                    f"{'yes' if found['holds'] else 'no'} |")
    return "\n".join(rows)


def main(argv=None):
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("draws", nargs="+", help="values.csv files, or the run folders that hold spec/values.csv")
    arguments.add_argument("--corner", default="tt")
    arguments.add_argument("--limit", type=float, default=0.5, help="step error that every sample must hold, dB")
    options = arguments.parse_args(argv)

    draws = {draw: read_samples(draw, options.corner) for draw in options.draws}
    lines = [(name, spread(samples, options.limit)) for name, samples in draws.items()]
    if len(draws) > 1:
        lines.append(("pooled", spread(pooled(draws), options.limit)))
    print(table(lines, options.limit))


if __name__ == "__main__":
    try:
        main()
    except DrawError as error:
        print(f"mismatch_draws: {error}", file=sys.stderr)
        sys.exit(1)
