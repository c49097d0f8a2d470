#!/usr/bin/env python3
"""Synthetic interpolator bench outputs with known figures, written at test time."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from make_cases import BAND, CENTRE_HZ, emf_amplitude, phasor, uneven_time, write_vectors  # noqa: E402,F401

COMMON_DEG = 178.0
TOP_DB = 6.0
STEP_DB = 2.0


def state(level, phase, twist_deg=0.0, gain_twist_db=0.0, frequency=BAND):
    """An interpolator state of a path that inverts, lagging I by phase * 11.25 deg.

    Even phase states lead and odd ones lag by twist_deg, and gain alike, so either RMS figure
    over one level is exactly the twist's size.
    """
    sign = 1.0 if phase % 2 == 0 else -1.0
    gain = TOP_DB - STEP_DB * level + sign * gain_twist_db + np.zeros(len(frequency))
    return phasor(gain, COMMON_DEG - 11.25 * phase + sign * twist_deg + np.zeros(len(frequency)))


def constellation(levels=range(4), phases=range(32), **twist):
    return {(level, phase): state(level, phase, **twist) for level in levels for phase in phases}


def corner_states():
    """The states that the ac bench runs away from typical."""
    h = constellation(levels=[0])
    for level in (1, 2, 3):
        for phase in (0, 4, 8):
            h[level, phase] = state(level, phase)
    return h


def write_ac(folder, h, crosstalk_db=0.05, crosstalk_deg=-0.2):
    """State files, and crosstalk files whose second moves by the given change at 2.46 GHz."""
    folder.mkdir(parents=True, exist_ok=True)
    vin = np.full(len(BAND), 0.4 + 0.1j)
    for (level, phase), response in h.items():
        write_vectors(folder / f"ac_m{level}_k{phase:02d}.dat", BAND, [response * vin, vin])
    before = state(0, 0)
    change = np.ones(len(BAND), dtype=complex)
    change[3] = phasor(crosstalk_db, crosstalk_deg)
    change[1] = phasor(crosstalk_db / 2, crosstalk_deg / 2)
    write_vectors(folder / "xtalk_q8.dat", BAND, [before * vin, vin])
    write_vectors(folder / "xtalk_q0.dat", BAND, [before * change * vin, vin])


# tran: five states, phases read against the I source

TRAN_STATES = [(0, 0, 0.0), (5, 0, 0.4), (13, 0, -0.2), (22, 0, 0.3), (27, 1, -0.5)]
TRAN_SEGMENT_S = [30e-9, 72e-9, 72e-9, 72e-9, 72e-9]
TRAN_GAIN_DB = 6.0
TRAN_POWER_W = 5.4e-3


def write_tran(folder, step=1 / (48 * CENTRE_HZ)):
    """States with their phase errors (deg) on a 2.44 GHz tone, and a settling step at each edge."""
    folder.mkdir(parents=True, exist_ok=True)
    edges = np.concatenate(([0.0], np.cumsum(TRAN_SEGMENT_S)))
    time = uneven_time(edges[-1], step, seed=5)
    omega = 2 * np.pi * CENTRE_HZ
    emf = 0.02 * np.cos(omega * time)
    vin = 0.5 * emf
    vout = np.zeros_like(time)
    isupply = np.zeros_like(time)
    vdd = np.full_like(time, 1.8)
    pins = [np.zeros_like(time) for _ in range(7)]
    for index, (phase, level, error) in enumerate(TRAN_STATES):
        inside = (time >= edges[index]) & (time <= edges[index + 1])
        if index == len(TRAN_STATES) - 1:
            inside = time >= edges[index]
        gain = 10 ** ((TRAN_GAIN_DB - 2.0 * level) / 20)
        angle = np.radians(COMMON_DEG - 11.25 * phase + error)
        # a wrong phase for the first 30 ns after an edge, which the window must skip
        settling = np.where((time < edges[index] + 30e-9) & (index > 0), 1.0, 0.0)
        vout[inside] = (gain * 0.5 * 0.02 * np.cos(omega * time + angle + settling))[inside]
        isupply[inside] = TRAN_POWER_W / 1.8 * (1.5 if index == 2 else 1.0)
        for bit in range(5):
            pins[bit][inside] = 1.8 * ((phase >> bit) & 1)
        for bit in range(2):
            pins[5 + bit][inside] = 1.8 * ((level >> bit) & 1)
    write_vectors(folder / "tran.dat", time, [vout, vin, emf, isupply, vdd] + pins)
    return time, edges


def tran_power_w():
    """Power averaged over the run: the third state draws 1.5 times as much."""
    durations = np.array(TRAN_SEGMENT_S)
    weights = np.ones(len(durations))
    weights[2] = 1.5
    return TRAN_POWER_W * float(np.sum(durations * weights) / np.sum(durations))


def tran_phase_error_deg():
    errors = np.array([error for _, _, error in TRAN_STATES])
    return float(np.max(np.abs(errors - errors.mean())))
