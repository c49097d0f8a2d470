"""Known-answer tests of the figure arithmetic and the bench post script."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import make_cases  # noqa: E402
from model import figures as fig  # noqa: E402

F = fig.CENTRE_HZ
BAND = make_cases.BAND


def post(bench, folder=None, env=None):
    command = [sys.executable, str(ROOT / "bench" / "post.py"), bench]
    if folder is not None:
        command.append(str(folder))
    return subprocess.run(command, capture_output=True, text=True, env=env)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in
            (line.split(" = ") for line in result.stdout.splitlines())}


@pytest.fixture(scope="module")
def noise_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("noise")
    make_cases.write_noise(folder)
    return folder


@pytest.fixture(scope="module")
def tran_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("tran")
    make_cases.write_tran(folder)
    return folder


@pytest.fixture(scope="module")
def power_folder(tmp_path_factory):
    folder = tmp_path_factory.mktemp("power")
    make_cases.write_power(folder)
    return folder


# Gain

def test_gain_db():
    assert fig.gain_db(10.0) == pytest.approx(20.0)
    assert fig.gain_db(-0.5j) == pytest.approx(-6.0206, abs=1e-4)


def test_frequency_index_needs_exact_centre():
    assert fig.frequency_index(BAND) == 2
    with pytest.raises(fig.FigureError):
        fig.frequency_index(np.array([2.40e9, 2.43e9, 2.45e9, 2.48e9]))


@pytest.mark.parametrize("worst", [0, 4])
def test_max_gain_takes_best_code_then_least_frequency(worst):
    gains = np.tile(np.arange(16.0)[:, None] - 5.0, (1, 5))
    gains[15, 2], gains[14, 2] = 6.0, 9.8
    gains[:, worst] -= 2.5
    h = -10 ** (gains / 20)
    assert fig.max_gain_db(h, BAND) == pytest.approx(7.5)


def test_max_gain_ignores_points_outside_band():
    frequency = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    h = np.tile(10 ** (np.array([1.0, 9.0, 9.5, 9.2, 1.0]) / 20), (16, 1))
    assert fig.max_gain_db(h, frequency) == pytest.approx(9.0)


def test_gain_range_and_range_step_signs():
    h = -10 ** ((10.0 - 0.75 * (15 - np.arange(16))) / 20)
    assert fig.gain_range_db(h) == pytest.approx(11.25)
    assert fig.range_step_db(h[15], h[15] / 2) == pytest.approx(6.0206, abs=1e-4)


def test_step_error_counts_from_code_15():
    codes = np.arange(16)
    assert fig.step_error_db(10.0 - 0.75 * (15 - codes)) == pytest.approx(0.0, abs=1e-12)
    # Uniform 0.55 dB steps: errors of 0.2 dB times 1..15, which an adjacent-step reading would call 0.2
    assert fig.step_error_db(10.0 - 0.55 * (15 - codes)) == pytest.approx(1.8184, abs=1e-4)


def test_step_error_sign_of_error_is_squared_away():
    codes = np.arange(16)
    assert fig.step_error_db(10.0 - 0.95 * (15 - codes)) == pytest.approx(1.8184, abs=1e-4)


@pytest.mark.parametrize("bad_range", ["hi", "lo"])
def test_step_error_reports_worse_range(bad_range):
    codes = np.arange(16)
    good = 10.0 - 0.75 * (15 - codes)
    bad = 4.0 - 0.55 * (15 - codes)
    gains = (bad, good) if bad_range == "hi" else (good, bad)
    assert fig.worst_step_error_db(*gains) == pytest.approx(1.8184, abs=1e-4)


# Phase

def inverting_settings(spread_deg, common_deg=179.0):
    """32 settings alternating +-spread about a common phase near 180 deg."""
    sign = np.where(np.arange(32) % 2, 1.0, -1.0)[:, None]
    return 2.0 * np.exp(1j * np.radians(common_deg + sign * np.asarray(spread_deg)[None, :]))


def test_phase_var_straddling_180():
    h = inverting_settings(np.array([2.0]))
    raw = np.degrees(np.angle(h[:, 0]))
    assert raw.max() > 170 and raw.min() < -170
    assert fig.phase_var_deg(h, np.array([F])) == pytest.approx(2.0, abs=1e-9)


def test_phase_var_is_rms_about_mean():
    # Eight settings lag by 4 deg: mean 1 deg, RMS deviation sqrt(3)
    phase = np.full(32, -179.5)
    phase[:8] -= 4.0
    h = (0.7 * np.exp(1j * np.radians(phase)))[:, None]
    assert fig.phase_var_deg(h, np.array([F])) == pytest.approx(np.sqrt(3.0), abs=1e-9)


@pytest.mark.parametrize("worst", [0, 4])
def test_phase_var_takes_worst_frequency(worst):
    spread = np.array([1.0, 0.5, 1.5, 0.7, 1.2])
    spread[worst] = 3.0
    assert fig.phase_var_deg(inverting_settings(spread), BAND) == pytest.approx(3.0, abs=1e-9)


def test_phase_var_ignores_gain():
    h = inverting_settings(np.array([1.0])) * 10 ** (-np.arange(32) / 40)[:, None]
    assert fig.phase_var_deg(h, np.array([F])) == pytest.approx(1.0, abs=1e-9)


def ranges_apart(lead_deg, common_deg=179.5):
    """32 settings whose low range leads its high range code by code by lead_deg (codes, points)."""
    lead_deg = np.asarray(lead_deg, dtype=float)
    high = np.exp(1j * np.radians(common_deg + np.zeros_like(lead_deg)))
    low = 0.5 * np.exp(1j * np.radians(common_deg + lead_deg))
    return np.concatenate((low, high))


def test_range_lead_straddling_180():
    lead = np.zeros((16, 5))
    lead[3, 2] = 1.7
    h = ranges_apart(lead)
    assert np.degrees(np.angle(h[3, 2])) < -170
    assert fig.range_lead_deg(h, BAND) == pytest.approx(1.7, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_range_lead_keeps_sign_of_largest(sign):
    lead = np.zeros((16, 5))
    lead[0, 4] = sign * 2.2
    lead[15, 0] = -sign * 1.5
    assert fig.range_lead_deg(ranges_apart(lead), BAND) == pytest.approx(sign * 2.2, abs=1e-9)


def test_range_lead_ignores_points_outside_band():
    frequency = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    lead = np.full((16, 5), 0.4)
    lead[7, 0] = lead[7, 4] = 5.0
    assert fig.range_lead_deg(ranges_apart(lead), frequency) == pytest.approx(0.4, abs=1e-9)


def test_resonance_refined_between_points():
    frequency = np.linspace(1.5e9, 4.0e9, 26)
    h = 10 ** ((12.0 - 40.0 * (frequency / 1e9 - 2.637) ** 2) / 20) * np.exp(-1j)
    assert fig.resonance_frequency(frequency, h) == pytest.approx(2.637e9, rel=1e-9)


@pytest.mark.parametrize("peak_ghz", [1.0, 5.0])
def test_resonance_at_sweep_end_fails(peak_ghz):
    frequency = np.linspace(1.5e9, 4.0e9, 26)
    h = 10 ** (-(frequency / 1e9 - peak_ghz) ** 2)
    with pytest.raises(fig.FigureError):
        fig.resonance_frequency(frequency, h)


# Tones, compression and device voltages

def test_tone_amplitude_uses_end_of_uneven_record():
    time = make_cases.uneven_time(20 / F, 1 / (200 * F), seed=3)
    signal = 0.3 * np.cos(2 * np.pi * F * time + 1.0) + 0.2 + 0.1 * np.sin(6 * np.pi * F * time)
    signal[time < 10 / F] *= 3.0
    assert fig.tone_amplitude(time, signal, F, 8) == pytest.approx(0.3, rel=1e-3)


def test_tone_amplitude_needs_enough_cycles():
    time = np.linspace(0, 6 / F, 500)
    with pytest.raises(fig.FigureError):
        fig.tone_amplitude(time, np.sin(2 * np.pi * F * time), F, 8)


def test_available_power():
    assert fig.available_power_dbm(np.sqrt(0.8)) == pytest.approx(0.0, abs=1e-12)
    assert fig.available_power_dbm(make_cases.emf_amplitude(-15.0)) == pytest.approx(-15.0)


def test_compression_point_interpolates():
    power = [-30.0, -25.0, -20.0, -15.0, -12.0, -9.0]
    gains = [10.0, 10.0, 9.9, 9.6, 8.8, 7.5]
    assert fig.compression_point_dbm(power, gains) == pytest.approx(-12.75)


def test_compression_point_takes_first_fall():
    assert fig.compression_point_dbm([-20.0, -10.0, 0.0, 10.0], [10.0, 8.0, 10.0, 5.0]) == pytest.approx(-15.0)


@pytest.mark.parametrize("power, gains", [
    ([-30.0, -20.0, -10.0], [10.0, 9.5, 9.1]),
    ([-30.0, -20.0], [10.0, 8.0]),
    ([-30.0, -10.0, -20.0], [10.0, 9.5, 8.0]),
])
def test_compression_point_fails(power, gains):
    with pytest.raises(fig.FigureError):
        fig.compression_point_dbm(power, gains)


# Each quad device by drain, gate and source, written out here on its own
DEVICES = {
    "a_load_p": ("outp", "a_load", "xap"), "a_load_n": ("outn", "a_load", "xan"),
    "a_dump_p": ("vdd", "a_dump", "xap"), "a_dump_n": ("vdd", "a_dump", "xan"),
    "b_load_p": ("outp", "b_load", "xbp"), "b_load_n": ("outn", "b_load", "xbn"),
    "b_dump_p": ("vdd", "b_dump", "xbp"), "b_dump_n": ("vdd", "b_dump", "xbn"),
    "d_load_p": ("outp", "d_load", "xdp"), "d_load_n": ("outn", "d_load", "xdn"),
    "d_dump_p": ("vdd", "d_dump", "xdp"), "d_dump_n": ("vdd", "d_dump", "xdn"),
}


def test_quad_devices_match_table():
    nodes = {name: np.random.default_rng(index).uniform(0, 2, 50) for index, name in enumerate(fig.QUAD_NODES)}
    expected = {}
    for device, (drain, gate, source) in DEVICES.items():
        d, g, s = nodes[drain], nodes[gate], nodes[source]
        expected[device] = max(np.max(np.abs(g - s)), np.max(np.abs(g - d)), np.max(np.abs(d - s)))
    assert fig.quad_device_vmax(nodes) == pytest.approx(expected)
    assert fig.quad_vmax_v(nodes) == pytest.approx(max(expected.values()))


@pytest.mark.parametrize("node, value, expected", [
    ("a_load", 2.6, 2.1),   # Vgs of the first device
    ("d_dump", -0.4, 2.2),  # Vgd of the last device, against vdd
    ("xdn", -0.3, 2.1),     # Vds of the last device, from vdd
])
def test_quad_vmax_worst_device_first_or_last(node, value, expected):
    nodes = {name: np.full(3, 0.5) for name in fig.QUAD_NODES}
    nodes["vdd"][:] = 1.8
    nodes["outp"][:] = nodes["outn"][:] = 1.6
    nodes[node][1] = value
    assert fig.quad_vmax_v(nodes) == pytest.approx(expected)


def level_nodes(vmax_per_level):
    return [make_cases.quad_nodes(vmax)[1] for vmax in vmax_per_level]


def test_compression_level_is_first_at_or_above():
    power = [-30.0, -20.0, -15.0, -13.0, -11.0]
    assert fig.compression_level(power, -13.4) == 3
    assert fig.compression_level(power, -13.0) == 3
    assert fig.compression_level(power, -12.9) == 4


def test_compression_level_beyond_last_fails():
    with pytest.raises(fig.FigureError):
        fig.compression_level([-30.0, -20.0, -15.0], -14.0)


def test_quad_vmax_stops_at_compression_level():
    power = make_cases.P1DB_POWER_DBM
    vmax, level = fig.quad_vmax_to_compression(power, -12.75, level_nodes(make_cases.P1DB_QUAD_VMAX_V))
    assert vmax == pytest.approx(1.80)
    assert level == pytest.approx(-12.0)


@pytest.mark.parametrize("worst", [0, 4])
def test_quad_vmax_takes_worst_level_counted(worst):
    vmax_per_level = [1.75, 1.75, 1.75, 1.75, 1.75, 1.99]
    vmax_per_level[worst] = 1.90
    vmax, _ = fig.quad_vmax_to_compression(make_cases.P1DB_POWER_DBM, -12.75, level_nodes(vmax_per_level))
    assert vmax == pytest.approx(1.90)


def test_quad_vmax_needs_nodes_for_every_level():
    with pytest.raises(fig.FigureError):
        fig.quad_vmax_to_compression(make_cases.P1DB_POWER_DBM, -12.75, level_nodes([1.8] * 5))


def test_noise_figure():
    source = 4 * fig.BOLTZMANN * fig.T0_K * fig.SOURCE_OHM
    assert fig.noise_figure_db(np.sqrt(source) * 2.0, -2.0j) == pytest.approx(3.0103, abs=1e-4)
    assert fig.noise_figure_db(np.sqrt(3 * source) * 0.5, 0.5) == pytest.approx(6.0206, abs=1e-4)


# Settings in a transient

def test_decode_threshold_follows_vdd():
    vdd = np.array([1.8, 1.5, 1.8, 1.8])
    code_pins = [np.array([0.8, 0.8, 1.8, 0.0]), np.zeros(4), np.zeros(4), np.array([0.0, 0.0, 0.0, 1.7])]
    range_pin = np.array([1.7, 1.7, 0.0, 0.0])
    assert list(fig.decode_settings(vdd, code_pins, range_pin)) == [16, 17, 1, 8]


def test_segments():
    assert fig.segments(np.array([3, 3, 5, 5, 5, 3])) == [(0, 1), (2, 4), (5, 5)]


def tran_figures(plan):
    time, (vout, isupply, vdd, *code_pins, range_pin) = make_cases.tran_case(plan)
    windows = fig.tran_windows(time, vout, isupply, vdd, fig.decode_settings(vdd, code_pins, range_pin))
    return fig.tran_gain_range_db(windows), fig.tran_power_w(windows) * 1e3


@pytest.mark.parametrize("order", ["first", "last"])
def test_tran_power_takes_largest_window(order):
    plan = [(1, 15, 145e-9, 0.5, 3.0e-3), (1, 0, 145e-9, 0.05, 3.5e-3)]
    hungry = (0, 9, 145e-9, 0.2, 4.5e-3)
    plan = [hungry] + plan if order == "first" else plan + [hungry]
    gain_range, power = tran_figures(plan)
    assert gain_range == pytest.approx(20.0, abs=0.01)
    assert power == pytest.approx(8.1, abs=0.01)


def tran_vectors(plan):
    time, (vout, isupply, vdd, *code_pins, range_pin) = make_cases.tran_case(plan)
    settings = fig.decode_settings(vdd, code_pins, range_pin)
    return time, vout, settings, fig.tran_windows(time, vout, isupply, vdd, settings)


@pytest.mark.parametrize("low, expected", [(0.25, 6.0206), (1.0, -6.0206)])
def test_tran_range_step_sign(low, expected):
    plan = [(1, 15, 145e-9, 0.5, 3.0e-3), (0, 15, 145e-9, low, 3.0e-3)]
    *_, windows = tran_vectors(plan)
    assert fig.tran_range_step_db(windows) == pytest.approx(expected, abs=0.01)


def test_tran_range_step_needs_low_window():
    plan = [(1, 15, 145e-9, 0.5, 3.0e-3), (0, 15, 135e-9, 0.25, 3.0e-3)]
    *_, windows = tran_vectors(plan)
    with pytest.raises(fig.FigureError):
        fig.tran_range_step_db(windows)


def tail_mean(tau, start, stop):
    return 1 + 2 * tau * (np.exp(-start / tau) - np.exp(-stop / tau)) / (stop - start)


@pytest.mark.parametrize("tau", [25e-9, 40e-9])
def test_tran_settling_early_against_late(tau):
    plan = [(1, 15, 160e-9, 0.5, 3.0e-3), (0, 15, 200e-9, 0.25, 3.0e-3, tau)]
    time, vout, settings, _ = tran_vectors(plan)
    expected = 20 * np.log10(tail_mean(tau, 100e-9, 120e-9) / tail_mean(tau, 180e-9, 200e-9))
    assert expected > 0.1
    assert fig.tran_settling_db(time, vout, settings, fig.setting_index(0, 15)) == pytest.approx(expected, abs=0.01)


def test_tran_settling_needs_room_after_settling():
    plan = [(1, 15, 160e-9, 0.5, 3.0e-3), (0, 15, 135e-9, 0.25, 3.0e-3, 40e-9)]
    time, vout, settings, _ = tran_vectors(plan)
    with pytest.raises(fig.FigureError):
        fig.tran_settling_db(time, vout, settings, fig.setting_index(0, 15))


def test_tran_settling_needs_setting():
    plan = [(1, 15, 160e-9, 0.5, 3.0e-3), (1, 0, 200e-9, 0.25, 3.0e-3)]
    time, vout, settings, _ = tran_vectors(plan)
    with pytest.raises(fig.FigureError):
        fig.tran_settling_db(time, vout, settings, fig.setting_index(0, 15))


# Range change dip

CLEAN = 1e-12


def dipped_vectors(plan, dips):
    """tran_vectors with the output scaled by factor over [start, stop) of each dip."""
    time, vout, settings, _ = tran_vectors(plan)
    for start, stop, factor in dips:
        vout = np.where((time >= start) & (time < stop), vout * factor, vout)
    return time, vout, settings


@pytest.mark.parametrize("before, after", [(0.2, 0.4), (0.4, 0.2)])
def test_range_dip_under_lower_level(before, after):
    plan = [(1, 0, 160e-9, before, 3.0e-3), (0, 15, 160e-9, after, 3.0e-3, CLEAN)]
    dip = 0.1
    time, vout, settings = dipped_vectors(plan, [(200e-9, 210e-9, dip)])
    expected = 20 * np.log10(min(before, after) / (after * dip))
    assert fig.tran_range_dip_db(time, vout, settings) == pytest.approx(expected, abs=0.05)


def test_range_dip_negative_without_dip():
    plan = [(1, 0, 160e-9, 0.2, 3.0e-3), (0, 15, 160e-9, 0.4, 3.0e-3, CLEAN)]
    time, vout, settings, _ = tran_vectors(plan)
    assert -6.02 < fig.tran_range_dip_db(time, vout, settings) < 0.01


@pytest.mark.parametrize("first, second", [(0.5, 0.1), (0.1, 0.5)])
def test_range_dip_takes_worst_edge(first, second):
    plan = [(1, 0, 160e-9, 0.2, 3.0e-3), (0, 15, 160e-9, 0.2, 3.0e-3, CLEAN),
            (1, 0, 160e-9, 0.2, 3.0e-3, CLEAN)]
    dips = [(200e-9, 210e-9, first), (360e-9, 370e-9, second)]
    time, vout, settings = dipped_vectors(plan, dips)
    assert fig.tran_range_dip_db(time, vout, settings) == pytest.approx(20.0, abs=0.05)


def test_range_dip_ignores_code_edges():
    plan = [(1, 15, 160e-9, 0.2, 3.0e-3), (1, 0, 160e-9, 0.2, 3.0e-3, CLEAN),
            (0, 15, 160e-9, 0.2, 3.0e-3, CLEAN)]
    time, vout, settings = dipped_vectors(plan, [(200e-9, 210e-9, 0.1)])
    assert fig.tran_range_dip_db(time, vout, settings) == pytest.approx(0.0, abs=0.05)


def test_range_dip_needs_range_edge():
    plan = [(1, 15, 160e-9, 0.5, 3.0e-3), (1, 0, 160e-9, 0.05, 3.0e-3)]
    time, vout, settings, _ = tran_vectors(plan)
    with pytest.raises(fig.FigureError):
        fig.tran_range_dip_db(time, vout, settings)


def test_range_dip_needs_settled_levels():
    plan = [(1, 0, 160e-9, 0.2, 3.0e-3), (0, 15, 90e-9, 0.4, 3.0e-3, CLEAN)]
    time, vout, settings, _ = tran_vectors(plan)
    with pytest.raises(fig.FigureError):
        fig.tran_range_dip_db(time, vout, settings)


def test_tran_first_segment_needs_only_start_up():
    plan = [(1, 15, 50e-9, 0.5, 3.0e-3), (1, 0, 145e-9, 0.05, 3.5e-3)]
    gain_range, power = tran_figures(plan)
    assert gain_range == pytest.approx(20.0, abs=0.01)
    assert power == pytest.approx(6.3, abs=0.01)


# an unsettled later segment, a first segment too short for start-up, and a later segment as
# short as a first one
@pytest.mark.parametrize("plan", [
    [(1, 15, 145e-9, 0.5, 3.0e-3), (1, 0, 135e-9, 0.05, 3.0e-3)],
    [(1, 15, 45e-9, 0.5, 3.0e-3), (1, 0, 145e-9, 0.05, 3.0e-3)],
    [(1, 0, 145e-9, 0.05, 3.0e-3), (1, 15, 50e-9, 0.5, 3.0e-3)],
])
def test_tran_skips_unsettled_segments(plan):
    with pytest.raises(fig.FigureError):
        tran_figures(plan)


@pytest.mark.parametrize("order", ["first", "last"])
def test_power_without_tone_takes_largest_window(order):
    plan = [(1, 15, 145e-9, 0.0, 4.0e-3), (1, 0, 145e-9, 0.0, 4.4e-3)]
    plan = plan if order == "last" else plan[::-1]
    time, (_, isupply, vdd, *code_pins, range_pin) = make_cases.tran_case(plan)
    settings = fig.decode_settings(vdd, code_pins, range_pin)
    windows = fig.tran_windows(time, None, isupply, vdd, settings)
    assert fig.tran_power_w(windows) * 1e3 == pytest.approx(7.92, abs=0.01)


def test_power_without_tone_skips_unsettled_segment():
    plan = [(1, 15, 45e-9, 0.0, 4.0e-3), (1, 0, 60e-9, 0.0, 4.4e-3)]
    time, (_, isupply, vdd, *code_pins, range_pin) = make_cases.tran_case(plan)
    settings = fig.decode_settings(vdd, code_pins, range_pin)
    with pytest.raises(fig.FigureError):
        fig.tran_power_w(fig.tran_windows(time, None, isupply, vdd, settings))


# Post script on whole run folders

def test_post_ac():
    assert figures_of(post("ac", CASES / "ac")) == pytest.approx({
        "max_gain_db": 9.4, "gain_range_db": 11.25, "range_step_db": 6.0,
        "step_error_db": 1.8184, "phase_var_deg": 2.5, "range_gap_deg": 0.0,
        "range_lead_deg": 0.0, "resonance_ghz": 2.63}, abs=1e-3)


def test_post_p1db():
    assert figures_of(post("p1db", CASES / "p1db")) == pytest.approx(
        {"ip1db_dbm": -12.75, "quad_vmax_v": 1.8, "quad_level_dbm": -12.0}, abs=0.03)


def test_post_noise_from_signoff_dir(noise_folder):
    env = dict(os.environ, SIGNOFF_DIR=str(noise_folder))
    assert figures_of(post("noise", env=env))["nf_db"] == pytest.approx(6.0, abs=1e-4)


def test_post_tran(tran_folder):
    assert figures_of(post("tran", tran_folder)) == pytest.approx(
        {"gain_range_db": 11.25, "range_step_db": 5.8218, "range_settle_db": 0.9053, "code_settle_db": 0.0105,
         "range_dip_db": -3.51, "power_mw": 7.56}, abs=0.01)


def test_post_power(power_folder):
    assert figures_of(post("power", power_folder)) == pytest.approx({"power_mw": 7.56}, abs=0.01)


def garble(path, how):
    lines = path.read_text().splitlines()
    row = len(lines) // 2
    fields = lines[row].split()
    if how == "number":
        fields[1] = "1.2.3e-3"
    elif how == "columns":
        fields = fields[:-1]
    elif how == "nan":
        fields[1] = "nan"
    lines[row] = " ".join(fields)
    path.write_text("" if how == "empty" else "\n".join(lines) + "\n")


@pytest.mark.parametrize("bench, name", [
    ("ac", "ac_lo_07.dat"), ("ac", "ac_wide.dat"), ("p1db", "p1db_03.dat"), ("p1db", "quad_03.dat"),
    ("noise", "noise.dat"), ("noise", "noise_gain.dat"), ("tran", "tran.dat"), ("power", "power.dat"),
])
@pytest.mark.parametrize("how", ["missing", "empty", "number", "columns", "nan"])
def test_post_fails_on_bad_file(tmp_path, tran_folder, power_folder, noise_folder, bench, name, how):
    source = {"tran": tran_folder, "power": power_folder, "noise": noise_folder}.get(bench, CASES / bench)
    folder = shutil.copytree(source, tmp_path / bench)
    if how == "missing":
        (folder / name).unlink()
    else:
        garble(folder / name, how)
    result = post(bench, folder)
    assert result.returncode != 0
    assert result.stdout == ""
    assert len(result.stderr.strip().splitlines()) == 1


def test_post_fails_on_gap_in_levels(tmp_path):
    folder = shutil.copytree(CASES / "p1db", tmp_path / "p1db")
    (folder / "p1db_05.dat").rename(folder / "p1db_06.dat")
    assert post("p1db", folder).returncode != 0


def test_post_fails_on_missing_quad_level(tmp_path):
    folder = shutil.copytree(CASES / "p1db", tmp_path / "p1db")
    (folder / "quad_05.dat").unlink()
    result = post("p1db", folder)
    assert result.returncode != 0 and result.stdout == ""


def test_post_fails_without_compression(tmp_path):
    folder = shutil.copytree(CASES / "p1db", tmp_path / "p1db")
    for level in (4, 5):
        (folder / f"p1db_{level:02d}.dat").unlink()
    result = post("p1db", folder)
    assert result.returncode != 0 and result.stdout == ""


def test_post_fails_without_folder():
    env = {key: value for key, value in os.environ.items() if key != "SIGNOFF_DIR"}
    assert post("ac", env=env).returncode != 0


def test_ac_responses_share_one_grid(tmp_path):
    vin = np.ones(len(BAND), dtype=complex)
    make_cases.write_vectors(tmp_path / "a.dat", BAND, [2.0 * vin, vin])
    make_cases.write_vectors(tmp_path / "b.dat", BAND, [-0.5j * vin, vin])
    frequency, (a, b) = fig.read_ac_responses([tmp_path / "a.dat", tmp_path / "b.dat"])
    assert frequency == pytest.approx(BAND)
    assert a == pytest.approx(2.0 * vin)
    assert b == pytest.approx(-0.5j * vin)
    _, (again,) = fig.read_ac_responses([tmp_path / "b.dat"], BAND)
    assert again == pytest.approx(-0.5j * vin)


def test_ac_responses_on_another_grid_fail(tmp_path):
    vin = np.ones(len(BAND), dtype=complex)
    make_cases.write_vectors(tmp_path / "a.dat", BAND, [vin, vin])
    make_cases.write_vectors(tmp_path / "b.dat", BAND * 1.01, [vin, vin])
    with pytest.raises(fig.FigureError):
        fig.read_ac_responses([tmp_path / "a.dat", tmp_path / "b.dat"])
    with pytest.raises(fig.FigureError):
        fig.read_ac_responses([tmp_path / "a.dat"], BAND[:-1])
    with pytest.raises(fig.FigureError):
        fig.read_ac_responses([])


def test_print_figures_refuses_a_value_that_is_not_finite(capsys):
    fig.print_figures([("gain_db", 3.25), ("phase_deg", -1.5)])
    assert capsys.readouterr().out == "gain_db = 3.25\nphase_deg = -1.5\n"
    with pytest.raises(fig.FigureError):
        fig.print_figures([("gain_db", 3.25), ("phase_deg", float("nan"))])
    assert capsys.readouterr().out == ""
