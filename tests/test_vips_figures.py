"""Known-answer tests of the interpolator's figure arithmetic and its post script."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(CASES))

import vips_cases as cases  # noqa: E402
from model import figures as fig  # noqa: E402

BAND = cases.BAND


def post(bench, folder):
    return subprocess.run([sys.executable, str(ROOT / "bench" / "vips_post.py"), bench, str(folder)],
                          capture_output=True, text=True)


def figures_of(result):
    assert result.returncode == 0, result.stderr
    return {name: float(value) for name, value in (line.split(" = ") for line in result.stdout.splitlines())}


# Constellation

def test_ideal_constellation_gives_zero():
    h = cases.constellation()
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(0.0, abs=1e-9)
    assert fig.vips_rms_gain_error_db(h, BAND) == pytest.approx(0.0, abs=1e-9)
    assert fig.vips_gain_phase_deg(h, BAND) == pytest.approx(0.0, abs=1e-9)


def test_known_twist_gives_its_rms():
    h = cases.constellation(twist_deg=0.7, gain_twist_db=0.3)
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(0.7, abs=1e-9)
    assert fig.vips_rms_gain_error_db(h, BAND) == pytest.approx(0.3, abs=1e-9)


def test_phase_sign_follows_the_signal_path():
    # A constellation that turns the wrong way is far off, not ideal
    h = {key: np.conj(value) for key, value in cases.constellation().items()}
    assert fig.vips_rms_phase_error_deg(h, BAND) > 100


@pytest.mark.parametrize("common_deg", [179.9, -179.9, 0.0])
def test_phase_error_wraps_near_180(common_deg):
    h = {key: value * np.exp(1j * np.radians(common_deg - cases.COMMON_DEG))
         for key, value in cases.constellation(twist_deg=1.5).items()}
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(1.5, abs=1e-9)


def test_phase_errors_are_less_their_mean():
    # One state 3.2 deg off: mean 0.1 deg, RMS sqrt((3.1^2 + 31 * 0.1^2) / 32)
    h = cases.constellation(levels=[0])
    h[0, 7] = h[0, 7] * np.exp(1j * np.radians(3.2))
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(np.sqrt((3.1 ** 2 + 31 * 0.01) / 32), abs=1e-9)


@pytest.mark.parametrize("worse", [0, 3])
def test_rms_takes_the_worst_level(worse):
    h = cases.constellation(twist_deg=0.2, gain_twist_db=0.1)
    h.update(cases.constellation(levels=[worse], twist_deg=0.9, gain_twist_db=0.4))
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(0.9, abs=1e-9)
    assert fig.vips_rms_gain_error_db(h, BAND) == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("worst", [0, 4])
def test_rms_takes_the_worst_in_band_point(worst):
    h = cases.constellation(levels=[0], twist_deg=0.2)
    for phase in range(32):
        extra = np.zeros(len(BAND))
        extra[worst] = 0.6 if phase % 2 == 0 else -0.6
        h[0, phase] = h[0, phase] * np.exp(1j * np.radians(extra))
    assert fig.vips_rms_phase_error_deg(h, BAND) == pytest.approx(0.8, abs=1e-9)


def test_rms_ignores_points_outside_the_band():
    frequency = np.array([2.30e9, 2.40e9, 2.44e9, 2.48e9, 2.60e9])
    h = cases.constellation(levels=[0], twist_deg=0.2)
    for phase in range(32):
        extra = np.array([5.0, 0.0, 0.0, 0.0, 5.0]) * (1 if phase % 2 else -1)
        h[0, phase] = h[0, phase] * np.exp(1j * np.radians(extra))
    assert fig.vips_rms_phase_error_deg(h, frequency) == pytest.approx(0.2, abs=1e-9)


def test_incomplete_levels_fail():
    h = cases.constellation(levels=[0])
    del h[0, 31]
    with pytest.raises(fig.FigureError, match="all 32"):
        fig.vips_rms_phase_error_deg(h, BAND)


@pytest.mark.parametrize("order", [(0.3, 0.7), (0.7, 0.3)])
def test_gain_phase_takes_the_worst_state(order):
    h = cases.corner_states()
    for phase, shift in zip((4, 8), order):
        h[2, phase] = h[2, phase] * np.exp(1j * np.radians(shift))
        h[3, phase] = h[3, phase] * np.exp(-1j * np.radians(0.1))
    assert fig.vips_gain_phase_deg(h, BAND) == pytest.approx(0.8, abs=1e-9)


def test_gain_phase_straddling_180():
    h = {key: value * np.exp(1j * np.radians(180.0 - cases.COMMON_DEG)) for key, value in cases.corner_states().items()}
    h[1, 0] = h[1, 0] * np.exp(1j * np.radians(0.4))
    h[3, 0] = h[3, 0] * np.exp(-1j * np.radians(0.2))
    assert fig.vips_gain_phase_deg(h, BAND) == pytest.approx(0.6, abs=1e-9)


@pytest.mark.parametrize("odd", [0, 2])
def test_mag_steps_in_both_orders(odd):
    h = cases.corner_states()
    for level in range(odd + 1, 4):
        for phase in (0, 4, 8):
            h[level, phase] = h[level, phase] * 10 ** (-0.3 / 20)
    steps = fig.vips_mag_steps_db(h, BAND)
    assert steps[odd] == pytest.approx(2.3, abs=1e-9)
    assert min(steps) == pytest.approx(2.0, abs=1e-9)
    assert len(steps) == 3


def test_mag_step_sign():
    h = {key: value * 10 ** (4.0 * key[0] / 20) for key, value in cases.corner_states().items()}
    assert fig.vips_mag_steps_db(h, BAND) == pytest.approx([-2.0, -2.0, -2.0], abs=1e-9)


def test_gain_is_the_top_level_mean_at_the_worst_point():
    h = cases.constellation(levels=[0], gain_twist_db=0.5)
    h = {key: value * 10 ** (np.array([0.0, -0.4, 0.0, 0.1, 0.0]) / 20) for key, value in h.items()}
    assert fig.vips_gain_db(h, BAND) == pytest.approx(cases.TOP_DB - 0.4, abs=1e-9)


@pytest.mark.parametrize("sign", [1, -1])
def test_crosstalk_sizes(sign):
    before = cases.state(0, 0)
    after = before * fig_phasor(sign * 0.08, -sign * 0.25)
    assert fig.vips_crosstalk(before, after, BAND) == pytest.approx((0.08, 0.25), abs=1e-9)
    assert fig.vips_crosstalk(after, before, BAND) == pytest.approx((0.08, 0.25), abs=1e-9)


def fig_phasor(gain_db, phase_deg):
    return 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase_deg))


# Noise, device voltages and the transient

def test_noise_figure_counts_both_sources():
    source = 4 * fig.BOLTZMANN * fig.T0_K * fig.SOURCE_OHM
    gain_i, gain_q = 2.0, 0.5j
    onoise = np.sqrt(source * (abs(gain_i) ** 2 + abs(gain_q) ** 2))
    assert fig.vips_noise_figure_db(onoise, [gain_i, gain_q]) == pytest.approx(3.0103, abs=1e-4)
    assert fig.vips_noise_figure_db(onoise, [gain_i, 0]) == pytest.approx(10 * np.log10(1 + 4.25 / 4), abs=1e-9)


def test_noise_figure_without_gain_fails():
    with pytest.raises(fig.FigureError):
        fig.vips_noise_figure_db(1e-9, [0, 0])


def quad_nodes(outp=1.8, xp=0.5, i_neg=1.0, q_pos=1.0):
    nodes = {name: np.full(5, 1.0) for name in fig.VIPS_QUAD_NODES}
    nodes["outp"] = np.array([1.8, 1.9, outp, 1.8, 1.7])
    nodes["outn"] = np.full(5, 1.8)
    for name in ("ixp", "ixn", "qxp", "qxn"):
        nodes[name] = np.full(5, 0.5)
    nodes["ixp"][2] = xp
    nodes["i_neg"] = np.full(5, i_neg)
    nodes["q_pos"] = np.full(5, q_pos)
    return nodes


def test_quad_devices_by_their_terminals():
    # i_neg_n is outp over ixn with gate i_neg: drain to source 2.1 - 0.5
    assert fig.quad_vmax_v(quad_nodes(outp=2.1), fig.VIPS_QUAD_DEVICES) == pytest.approx(1.6)
    # i_pos_p and i_neg_p share ixp: a low xp puts outp (on i_pos_p) 1.8 - 0.05 across it
    assert fig.quad_vmax_v(quad_nodes(xp=0.05), fig.VIPS_QUAD_DEVICES) == pytest.approx(1.75)
    # gate to drain of q_pos_p: 1.9 - 0.0
    assert fig.quad_vmax_v(quad_nodes(q_pos=0.0), fig.VIPS_QUAD_DEVICES) == pytest.approx(1.9)


@pytest.mark.parametrize("order", [(1.5, 1.7), (1.7, 1.5)])
def test_quad_vmax_up_to_compression_in_both_orders(order):
    levels = [quad_nodes(outp=1.8 + order[0] - 1.3), quad_nodes(outp=1.8 + order[1] - 1.3), quad_nodes(outp=3.0)]
    vmax, level = fig.quad_vmax_to_compression([-20.0, -12.0, -8.0], -13.0, levels, fig.VIPS_QUAD_DEVICES)
    assert vmax == pytest.approx(1.7)
    assert level == -12.0


def test_tran_figures(tmp_path):
    cases.write_tran(tmp_path)
    figures = figures_of(post("tran", tmp_path))
    assert figures["tran_phase_error_deg"] == pytest.approx(cases.tran_phase_error_deg(), abs=2e-3)
    assert figures["tran_gain_db"] == pytest.approx(cases.TRAN_GAIN_DB, abs=1e-3)
    assert figures["tran_gain_m1_k27_db"] == pytest.approx(cases.TRAN_GAIN_DB - 2.0, abs=1e-3)
    assert figures["power_mw"] == pytest.approx(cases.tran_power_w() * 1e3, rel=2e-3)


@pytest.mark.parametrize("sign", [1, -1])
def test_tran_phase_error_keeps_the_largest_size(sign):
    readings = [(0, 6.0, cases.COMMON_DEG), (5, 6.0, cases.COMMON_DEG - 56.25 + sign * 0.9),
                (13, 6.0, cases.COMMON_DEG - 146.25 - sign * 0.3), (54, 4.0, cases.COMMON_DEG - 247.5)]
    errors = np.array([0.0, sign * 0.9, -sign * 0.3, 0.0])
    assert fig.vips_tran_phase_error_deg(readings) == pytest.approx(np.max(np.abs(errors - errors.mean())), abs=1e-9)


def test_tran_state_decoding():
    vdd = np.full(3, 1.8)
    phase_pins = [np.array([1.8, 0.0, 1.8]), np.zeros(3), np.array([1.8, 0.0, 0.0]), np.zeros(3), np.array([0, 1.8, 0])]
    mag_pins = [np.array([0.0, 1.8, 0.0]), np.array([0.0, 0.0, 1.8])]
    assert list(fig.vips_decode_states(vdd, phase_pins, mag_pins)) == [5, 48, 65]


# Post script on written files

def test_post_ac_at_typical(tmp_path):
    cases.write_ac(tmp_path, cases.constellation(twist_deg=0.4, gain_twist_db=0.1))
    figures = figures_of(post("ac", tmp_path))
    assert figures["rms_phase_error_deg"] == pytest.approx(0.4, abs=1e-5)
    assert figures["rms_gain_error_db"] == pytest.approx(0.1, abs=1e-5)
    assert figures["gain_phase_deg"] == pytest.approx(0.0, abs=1e-5)
    assert figures["mag_step_min_db"] == pytest.approx(2.0, abs=1e-5)
    assert figures["mag_step_max_db"] == pytest.approx(2.0, abs=1e-5)
    assert figures["crosstalk_db"] == pytest.approx(0.05, abs=1e-5)
    assert figures["crosstalk_deg"] == pytest.approx(0.2, abs=1e-5)
    assert figures["gain_db"] == pytest.approx(cases.TOP_DB, abs=1e-5)


def test_post_ac_at_a_corner(tmp_path):
    cases.write_ac(tmp_path, cases.corner_states())
    figures = figures_of(post("ac", tmp_path))
    assert figures["rms_phase_error_deg"] == pytest.approx(0.0, abs=1e-5)
    assert figures["mag_step_min_db"] == pytest.approx(2.0, abs=1e-5)


def test_post_ac_without_crosstalk_fails(tmp_path):
    cases.write_ac(tmp_path, cases.corner_states())
    (tmp_path / "xtalk_q0.dat").unlink()
    result = post("ac", tmp_path)
    assert result.returncode == 1
    assert "xtalk_q0.dat: missing" in result.stderr


def test_post_ac_with_a_garbled_state_fails(tmp_path):
    cases.write_ac(tmp_path, cases.corner_states())
    path = tmp_path / "ac_m0_k12.dat"
    path.write_text(path.read_text().replace("e+09", "e+0x", 1))
    assert post("ac", tmp_path).returncode == 1


def test_post_ac_with_a_missing_state_fails(tmp_path):
    cases.write_ac(tmp_path, cases.corner_states())
    (tmp_path / "ac_m0_k31.dat").unlink()
    assert post("ac", tmp_path).returncode == 1


def test_post_ac_with_a_stray_state_name_fails(tmp_path):
    cases.write_ac(tmp_path, cases.corner_states())
    (tmp_path / "ac_m0_k31.dat").rename(tmp_path / "ac_m4_k31.dat")
    assert post("ac", tmp_path).returncode == 1


def test_post_tran_without_a_settled_state_fails(tmp_path):
    cases.write_tran(tmp_path)
    lines = (tmp_path / "tran.dat").read_text().splitlines()
    (tmp_path / "tran.dat").write_text("\n".join(lines[:len(lines) // 20]) + "\n")
    assert post("tran", tmp_path).returncode == 1


def test_post_without_a_folder_fails(tmp_path):
    result = post("noise", tmp_path / "absent")
    assert result.returncode == 1
    assert "missing" in result.stderr
