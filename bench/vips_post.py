#!/usr/bin/env python3
"""Figures of one interpolator bench run, printed as `name = value`."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures as fig  # noqa: E402

PHASE_PINS = 5
MAG_PINS = 2


def ac(folder):
    h, frequency = fig.vips_read_states(folder)
    before_frequency, before = fig.read_ac_response(folder / "xtalk_q8.dat")
    after_frequency, after = fig.read_ac_response(folder / "xtalk_q0.dat")
    for scale in (before_frequency, after_frequency):
        if len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1e-6 * frequency):
            raise fig.FigureError("crosstalk frequencies differ from the states'")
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
    power_dbm, gains_db = [], []
    for path in fig.level_files(folder, "p1db"):
        time, (emf, out) = fig.read_vectors(path, 2)
        fig.check_time(time, path)
        emf_amplitude = fig.tone_amplitude(time, emf, fig.CENTRE_HZ, fig.P1DB_CYCLES)
        out_amplitude = fig.tone_amplitude(time, out, fig.CENTRE_HZ, fig.P1DB_CYCLES)
        if emf_amplitude == 0:
            raise fig.FigureError(f"{path}: no source tone")
        power_dbm.append(fig.available_power_dbm(emf_amplitude))
        gains_db.append(fig.gain_db(out_amplitude / emf_amplitude))
    ip1db = fig.compression_point_dbm(power_dbm, gains_db)

    level_nodes = []
    for path in fig.level_files(folder, "quad"):
        time, nodes = fig.read_vectors(path, len(fig.VIPS_QUAD_NODES))
        fig.check_time(time, path)
        level_nodes.append(dict(zip(fig.VIPS_QUAD_NODES, nodes)))
    quad_vmax, quad_level = fig.vips_quad_vmax_to_compression(power_dbm, ip1db, level_nodes)

    return [
        ("ip1db_dbm", ip1db),
        ("quad_vmax_v", quad_vmax),
        ("quad_level_dbm", quad_level),
    ]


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
    if len(argv) not in (2, 3) or argv[1] not in BENCHES:
        print(f"usage: vips_post.py {{{'|'.join(BENCHES)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")

    try:
        if not folder:
            raise fig.FigureError("no folder given and SIGNOFF_DIR is not set")
        with np.errstate(all="ignore"):
            figures = BENCHES[bench](Path(folder))
        for name, value in figures:
            if not np.isfinite(value):
                raise fig.FigureError(f"{name} is not finite")
    except fig.FigureError as error:
        print(f"vips_post.py {bench}: {error}", file=sys.stderr)
        return 1

    for name, value in figures:
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
