#!/usr/bin/env python3
"""Second synthetic ac run for the DAC share tests: python3 tests/cases/make_dac_cases.py writes dac/steep/."""

from pathlib import Path

import numpy as np

from make_cases import AC_VIN, BAND, phasor, write_vectors


# high range 0.95 dB a code, low range 0.55 dB a code, flat in band
def write_steep(folder):
    folder.mkdir(parents=True, exist_ok=True)
    vin = np.full(len(BAND), AC_VIN + 0j)
    for range_hi, name, step_db in ((1, "hi", 0.95), (0, "lo", 0.55)):
        for code in range(16):
            gain = np.full(len(BAND), 8.0 - step_db * (15 - code))
            write_vectors(folder / f"ac_{name}_{code:02d}.dat", BAND, [phasor(gain, 180.0) * vin, vin])


if __name__ == "__main__":
    write_steep(Path(__file__).resolve().parent / "dac" / "steep")
