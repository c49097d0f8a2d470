#!/usr/bin/env python3
"""Figures of one interpolator bench run, printed as `name = value`."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures as fig  # noqa: E402

PHASE_PINS = 5
MAG_PINS = 2


def ac(folder):
    h, frequency = fig.vips_read_states(folder)
    _, (before, after) = fig.read_ac_responses([folder / "xtalk_q8.dat", folder / "xtalk_q0.dat"], frequency)
    crosstalk_db, crosstalk_deg = fig.vips_crosstalk(before, after, frequency)
    steps = fig.vips_mag_steps_db(h, frequency)

    return [
        ("rms_phase_error_deg", fig.vips_rms_phase_error_deg(h, frequency)),
        ("rms_gain_error_db", fig.vips_rms_gain_error_db(h, frequency)),
        ("gain_phase_deg", fig.vips_gain_phase_deg(h, frequency)),
        ("mag_step_min_db", min(steps)),
        ("mag_step_max_db", max(steps)),
        ("crosstalk_db", crosstalk_db),
        ("crosstalk_deg", crosstalk_deg),
        ("gain_db", fig.vips_gain_db(h, frequency)),
    ]


def p1db(folder):
    return fig.compression_figures(folder, fig.VIPS_QUAD_NODES, fig.VIPS_QUAD_DEVICES)


def noise(folder):
    frequency, (onoise,) = fig.read_vectors(folder / "noise.dat", 1)
    gains = []
    for name in ("noise_gain_i.dat", "noise_gain_q.dat"):
        gain_frequency, (vout, vemf) = fig.read_vectors(folder / name, 2, complex_values=True)
        centre = fig.frequency_index(gain_frequency)
        if vemf[centre] == 0:
            raise fig.FigureError(f"{name}: vemf is zero at 2.44 GHz")
        gains.append(vout[centre] / vemf[centre])
    return [
        ("nf_db", fig.vips_noise_figure_db(onoise[fig.frequency_index(frequency)], gains)),
        ("gain_emf_db", float(fig.gain_db(gains[0]))),
    ]


def tran(folder):
    path = folder / "tran.dat"
    time, (vout, vin, vemf, isupply, vdd, *pins) = fig.read_vectors(path, 5 + PHASE_PINS + MAG_PINS)
    fig.check_time(time, path)
    states = fig.vips_decode_states(vdd, pins[:PHASE_PINS], pins[PHASE_PINS:])
    readings = fig.vips_tran_states(time, vout, vin, vemf, states)
    top = [gain for state, gain, _ in readings if state < fig.VIPS_PHASES]
    if not top:
        raise fig.FigureError("no settled state at the top level")

    figures = [
        ("tran_phase_error_deg", fig.vips_tran_phase_error_deg(readings)),
        ("tran_gain_db", float(np.mean(top))),
        ("power_mw", fig.mean_power_over_run_w(time, isupply, vdd) * 1e3),
    ]
    for state, gain, _ in readings:
        figures.append((f"tran_gain_m{state // fig.VIPS_PHASES}_k{state % fig.VIPS_PHASES:02d}_db", gain))
    return figures


BENCHES = {"ac": ac, "p1db": p1db, "noise": noise, "tran": tran}


def main(argv):
    return fig.post_main(argv, BENCHES, "vips_post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
