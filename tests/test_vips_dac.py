import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT / "bench"))

import dac_share  # noqa: E402
import vips_dac_post  # noqa: E402
import vips_taps  # noqa: E402

CASES = ROOT / "tests" / "cases" / "vips_dac"
SCALES = {"tt": 0.060, "ss_cold": 0.054, "ss_hot": 0.070, "ff_cold": 0.046, "ff_hot": 0.066}


# weight levels

def test_levels_known_answers():
    levels = vips_taps.levels()
    assert levels.size == 32
    assert levels[0] == pytest.approx(0.9)
    assert levels[7] == pytest.approx(0.9 * np.cos(np.radians(78.75)))
    # select 9 is the second magnitude, 2 dB under the top
    assert levels[8] == pytest.approx(0.9 * 10 ** (-2 / 20))
    assert levels[31] == pytest.approx(0.9 * 10 ** (-6 / 20) * np.cos(np.radians(78.75)))


# split table

def test_read_table_columns():
    table = vips_taps.read_table(CASES / "split_atanh.txt")
    assert list(table) == vips_taps.COLUMNS
    assert table["ss_hot"][10] == pytest.approx(0.070 * np.arctanh(0.5), abs=1e-6)


@pytest.mark.parametrize("name", ["split_garbled.txt", "split_falling.txt", "split_no_header.txt", "absent.txt"])
def test_read_table_bad_input_fails(name):
    with pytest.raises(ValueError):
        vips_taps.read_table(CASES / name)


def test_read_table_short_grid_fails(tmp_path):
    lines = (CASES / "split_atanh.txt").read_text().splitlines()
    path = tmp_path / "short.txt"
    path.write_text("\n".join(lines[:-1]) + "\n")
    with pytest.raises(ValueError):
        vips_taps.read_table(path)


def test_differences_follow_the_column():
    table = vips_taps.read_table(CASES / "split_atanh.txt")
    levels = vips_taps.levels()
    for column, scale in SCALES.items():
        assert vips_taps.differences(table, column, levels) == pytest.approx(scale * np.arctanh(levels), abs=1e-6)


# string

def test_string_symmetric_and_scaled():
    half = np.linspace(0.005, 0.08, 32)
    lines = vips_taps.string_lines(half, 0.24, 40e-6, 10.0, 1.0)
    places = dac_share.tap_positions("\n".join(lines[1:]))
    assert places["centre"] == pytest.approx(0.5, abs=1e-3)
    for index in range(1, 33):
        upper, lower = places[f"upper{index}"], places[f"lower{index}"]
        assert upper + lower == pytest.approx(1.0, abs=2e-3)
        # lengths are rounded to 10 nm
        assert 0.24 * (upper - lower) == pytest.approx(2 * half[index - 1], abs=4e-4)


def test_string_outside_span_fails():
    with pytest.raises(ValueError):
        vips_taps.string_lines(np.full(32, 0.13), 0.24, 40e-6, 10.0, 1.0)


def run_tool(*arguments):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "vips_taps.py"), *map(str, arguments)],
                          capture_output=True, text=True)


def test_netlist_written_then_checked(tmp_path):
    netlist = tmp_path / "dac.spice"
    netlist.write_text(f"* DAC\n{vips_taps.BEGIN}\nXRS0 low high vss r\n{vips_taps.END}\n.ends\n")
    table = CASES / "split_atanh.txt"
    assert run_tool(table, "--span", 0.24, "--netlist", netlist).returncode == 0
    assert run_tool(table, "--span", 0.24, "--check", netlist).returncode == 0
    assert netlist.read_text().endswith(f"{vips_taps.END}\n.ends\n")
    assert run_tool(table, "--span", 0.25, "--check", netlist).returncode != 0


def test_check_without_markers_fails(tmp_path):
    netlist = tmp_path / "dac.spice"
    netlist.write_text("* DAC\n.ends\n")
    assert run_tool(CASES / "split_atanh.txt", "--span", 0.24, "--check", netlist).returncode != 0


# bench figures

def write_taps(path, differences, centre=1.2):
    values = []
    for difference in differences:
        values += [1.8, centre + difference / 2, 1.8, centre - difference / 2]
    path.write_text(" ".join(f"{value:.9e}" for value in values) + "\n")


def test_read_taps(tmp_path):
    wanted = np.linspace(0.01, 0.16, 32)
    write_taps(tmp_path / "taps.dat", wanted)
    assert vips_dac_post.read_taps(tmp_path / "taps.dat") == pytest.approx(wanted, abs=1e-9)


def test_read_taps_short_fails(tmp_path):
    (tmp_path / "taps.dat").write_text("1.8 1.2 1.8 1.1\n")
    with pytest.raises(ValueError):
        vips_dac_post.read_taps(tmp_path / "taps.dat")


@pytest.mark.parametrize("first, second", [(+0.003, -0.005), (-0.003, +0.005)])
def test_tap_errors_pick_the_worst(first, second):
    table = vips_taps.read_table(CASES / "split_atanh.txt")
    levels = vips_taps.levels()
    differences = 0.046 * np.arctanh(levels)
    differences[4] += first
    differences[20] += second
    voltage, weight = vips_dac_post.tap_errors(differences, table, "ff_cold")
    assert voltage == pytest.approx(second, abs=2e-5)
    expected = np.tanh((0.046 * np.arctanh(levels[20]) + second) / 0.046) - levels[20]
    assert weight == pytest.approx(expected, rel=0.02)
    assert np.sign(weight) == np.sign(second)


def test_tap_errors_unknown_corner_fails():
    table = vips_taps.read_table(CASES / "split_atanh.txt")
    with pytest.raises(ValueError):
        vips_dac_post.tap_errors(np.zeros(32), table, "tt_cold")


def exponential(time, edge, start, stop, tau):
    after = np.clip(time - edge, 0, None)
    return np.where(time <= edge, start, stop + (start - stop) * np.exp(-after / tau))


@pytest.mark.parametrize("start, stop", [(0.0, 0.16), (0.16, -0.16)])
def test_settle_time_exponential(start, stop):
    time = np.linspace(0, 220e-9, 22001)
    signal = exponential(time, 20e-9, start, stop, 5e-9)
    settle = vips_dac_post.settle_time(time, signal, 20e-9, 120e-9)
    assert settle == pytest.approx(5e-9 * np.log(abs(stop - start) / 0.5e-3), abs=0.05e-9)


def test_settle_time_without_step_fails():
    time = np.linspace(0, 220e-9, 2201)
    with pytest.raises(ValueError):
        vips_dac_post.settle_time(time, np.full(time.size, 0.1), 20e-9, 120e-9)


def test_read_settle_short_run_fails(tmp_path):
    (tmp_path / "settle.dat").write_text("0 1.2 0 1.2\n1e-9 1.2 1e-9 1.2\n")
    with pytest.raises(ValueError):
        vips_dac_post.read_settle(tmp_path / "settle.dat")
