#!/usr/bin/env python3
"""Figures of one VGA bench run, printed as `name = value`."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import figures as fig  # noqa: E402
from model import noise_split  # noqa: E402


def ac(folder):
    h, frequency = fig.read_ac_folder(folder)
    hi = h[fig.setting_index(1, 0):fig.setting_index(1, fig.CODES)]
    lo = h[fig.setting_index(0, 0):fig.setting_index(0, fig.CODES)]
    centre = fig.frequency_index(frequency)
    wide_frequency, wide_h = fig.read_ac_response(folder / "ac_wide.dat")
    lead = fig.range_lead_deg(h, frequency)

    return [
        ("max_gain_db", fig.max_gain_db(hi, frequency)),
        ("gain_range_db", fig.gain_range_db(hi[:, centre])),
        ("range_step_db", fig.range_step_db(hi[-1, centre], lo[-1, centre])),
        ("step_error_db", fig.worst_step_error_db(fig.gain_db(hi[:, centre]), fig.gain_db(lo[:, centre]))),
        ("phase_var_deg", fig.phase_var_deg(h, frequency)),
        ("range_gap_deg", abs(lead)),
        ("range_lead_deg", lead),
        ("resonance_ghz", fig.resonance_frequency(wide_frequency, wide_h) / 1e9),
    ]


def p1db(folder):
    return fig.compression_figures(folder, fig.QUAD_NODES, fig.QUAD_DEVICES)


def noise(folder):
    frequency, (onoise,) = fig.read_vectors(folder / "noise.dat", 1)
    gain_frequency, (vout, vemf) = fig.read_vectors(folder / "noise_gain.dat", 2, complex_values=True)
    centre = fig.frequency_index(gain_frequency)
    if vemf[centre] == 0:
        raise fig.FigureError("noise_gain.dat: vemf is zero at 2.44 GHz")
    gain = vout[centre] / vemf[centre]
    onoise_centre = onoise[fig.frequency_index(frequency)]

    # split by device and group
    names, values = noise_split.read_raw(folder / "noise_split.raw")
    total, densities = noise_split.device_densities(names, values)
    if abs(total - onoise_centre) > 1e-6 * total:
        raise fig.FigureError("noise_split.raw and noise.dat differ in onoise at 2.44 GHz")
    groups = noise_split.channel_groups(*noise_split.channel_netlist(folder))
    contributions = noise_split.split(total, densities, groups)
    shares = noise_split.group_shares(contributions)
    noise_split.write_table(folder / "noise_split.txt", shares, contributions)

    return [("nf_db", fig.noise_figure_db(onoise_centre, gain))] + [
        (f"share_{group}_pct", 100 * share) for group, share in shares.items()]


def tran(folder):
    path = folder / "tran.dat"
    time, (vout, isupply, vdd, *code_pins, range_pin) = fig.read_vectors(path, 8)
    fig.check_time(time, path)
    settings = fig.decode_settings(vdd, code_pins, range_pin)
    windows = fig.tran_windows(time, vout, isupply, vdd, settings)
    low_top = fig.setting_index(0, fig.CODES - 1)
    high_bottom = fig.setting_index(1, 0)
    return [
        ("gain_range_db", fig.tran_gain_range_db(windows)),
        ("range_step_db", fig.tran_range_step_db(windows)),
        ("range_settle_db", fig.tran_settling_db(time, vout, settings, low_top)),
        ("code_settle_db", fig.tran_settling_db(time, vout, settings, high_bottom)),
        ("range_dip_db", fig.tran_range_dip_db(time, vout, settings)),
        ("power_mw", fig.tran_power_w(windows) * 1e3),
    ]


def power(folder):
    path = folder / "power.dat"
    time, (isupply, vdd, *code_pins, range_pin) = fig.read_vectors(path, 7)
    fig.check_time(time, path)
    settings = fig.decode_settings(vdd, code_pins, range_pin)
    windows = fig.tran_windows(time, None, isupply, vdd, settings)
    return [("power_mw", fig.tran_power_w(windows) * 1e3)]


GATE_LINES = ("a_load", "a_dump", "b_load", "b_dump", "d_load", "d_dump")
LEVELS = ("string_high", "string_low", "voff", "vtail", "vcm_in", "vx_rep", "vfeed")
DECODER_LINES = 40


def wake(folder):
    path = folder / "wake.dat"
    time, (isupply, reference, *lines) = fig.read_vectors(path, 2 + len(GATE_LINES))
    fig.check_time(time, path)
    edge = fig.reference_edge(time, reference)
    if time[-1] - edge < 2 * fig.WAKE_FINAL_S:
        raise fig.FigureError(f"{path}: record ends too soon after the reference edge")
    lines = dict(zip(GATE_LINES, lines))
    wake_up, _ = fig.wake_up_time(time, isupply, lines, edge)
    off = fig.powered_down(time, reference)

    quad_path = folder / "quad.dat"
    quad_time, quad = fig.read_vectors(quad_path, len(fig.QUAD_NODES))
    nodes = dict(zip(fig.QUAD_NODES, quad))
    quad_off = fig.powered_down(quad_time, np.interp(quad_time, time, reference))
    quad_vmax_off = fig.quad_vmax_v({name: values[quad_off] for name, values in nodes.items()})
    quad_vmax_wake = fig.quad_vmax_v(nodes)
    node_x = np.array([nodes[name][quad_off] for name in ("xap", "xan", "xbp", "xbn", "xdp", "xdn")])

    levels_path = folder / "levels.dat"
    level_time, levels = fig.read_vectors(levels_path, len(LEVELS))
    level_off = fig.powered_down(level_time, np.interp(level_time, time, reference))
    levels = {name: float(values[level_off][-1]) for name, values in zip(LEVELS, levels)}

    decoder_path = folder / "decoder.dat"
    decoder_time, decoder = fig.read_vectors(decoder_path, DECODER_LINES)
    decoder_off = fig.powered_down(decoder_time, np.interp(decoder_time, time, reference))
    vdd = nodes["vdd"][quad_off]
    decoder_offset = fig.rail_offset([line[decoder_off] for line in decoder], vdd)

    supply_drift = fig.final_drift(time, isupply) / fig.settled_value(time, isupply)
    line_drift = max(abs(fig.final_drift(time, values)) for values in lines.values())
    return [
        ("wake_up_ns", wake_up * 1e9),
        ("powerdown_ua", float(np.mean(isupply[off])) * 1e6),
        ("active_ma", fig.settled_value(time, isupply) * 1e3),
        ("supply_drift_percent", supply_drift * 100),
        ("gate_line_drift_mv", line_drift * 1e3),
        ("quad_vmax_powerdown_v", quad_vmax_off),
        ("quad_vmax_wake_v", quad_vmax_wake),
        ("decoder_rail_offset_mv", decoder_offset * 1e3),
        ("string_high_powerdown_v", levels["string_high"]),
        ("string_low_powerdown_v", levels["string_low"]),
        ("node_x_lowest_powerdown_v", float(np.min(node_x))),
        ("node_x_highest_powerdown_v", float(np.max(node_x))),
        ("voff_powerdown_v", levels["voff"]),
        ("hard_off_load_powerdown_v", float(nodes["d_load"][quad_off][-1])),
        ("hard_off_dump_powerdown_v", float(nodes["d_dump"][quad_off][-1])),
        ("vtail_powerdown_v", levels["vtail"]),
        ("vcm_in_powerdown_v", levels["vcm_in"]),
    ]


BENCHES = {"ac": ac, "p1db": p1db, "noise": noise, "tran": tran, "power": power, "wake": wake}


def main(argv):
    return fig.post_main(argv, BENCHES, "post.py")


if __name__ == "__main__":
    sys.exit(main(sys.argv))
