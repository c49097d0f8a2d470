#!/usr/bin/env python3
"""Synthetic runs of the interpolator core's design bench with known figures."""

import numpy as np

from make_cases import phasor, write_vectors

BAND = np.linspace(2.40e9, 2.48e9, 9)
WIDE = np.linspace(1.5e9, 4e9, 101)


def write_core_run(folder, gain_db=6.0, phase_spread_deg=0.4, worst_hz=2.46e9, crosstalk_db=0.05,
                   crosstalk_deg=-0.2, diagonal_db=0.03, diagonal_deg=-0.08, resonance_hz=2.70e9, split_slope=5.0,
                   signal_power=1):
    """Level k has phase -100 deg plus phase_spread_deg * k / 31 at worst_hz and half that elsewhere.

    The crosstalk with Q at the top is halved at 2.40 GHz, and with Q at the diagonal weight it is
    the same across the band.
    """
    vin = np.ones(len(BAND), dtype=complex)
    for level in range(32):
        shift = np.where(np.isclose(BAND, worst_hz), phase_spread_deg, phase_spread_deg / 2) * level / 31
        gain = gain_db - 3.0 * (level // 8)
        write_vectors(folder / f"ac_{level}.dat", BAND, [phasor(gain, -100.0 + shift) * vin, vin])

    alone = phasor(gain_db, -100.0) * vin
    write_vectors(folder / "crosstalk_0.dat", BAND, [alone, vin])
    with_q = alone * phasor(crosstalk_db, crosstalk_deg)
    with_q[0] = alone[0] * phasor(crosstalk_db / 2, crosstalk_deg / 2)
    write_vectors(folder / "crosstalk_1.dat", BAND, [with_q, vin])
    write_vectors(folder / "crosstalk_2.dat", BAND, [alone * phasor(diagonal_db, diagonal_deg), vin])

    peak = 1.0 / (1.0 + 1j * 3.0 * (WIDE / resonance_hz - resonance_hz / WIDE))
    write_vectors(folder / "ac_wide.dat", WIDE, [peak, np.ones(len(WIDE), dtype=complex)])

    difference = np.linspace(0.0, 0.2, 21)
    write_vectors(folder / "split.dat", difference, [split_slope * difference])
    write_vectors(folder / "split_signal.dat", difference, [difference ** signal_power])
