"""Known-answer tests of the interpolator core's figures, split table and tank trade."""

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
sys.path.insert(0, str(ROOT / "tools"))

import make_vips_cases  # noqa: E402
import vips_trade  # noqa: E402
from model import vips_core  # noqa: E402
from model.figures import FigureError  # noqa: E402

SPLIT = CASES / "vips"


def figures_of(folder):
    return dict(vips_core.bench_figures(folder))


# split curve

def test_split_difference_of_a_linear_curve():
    difference, weight = vips_core.read_split(SPLIT / "split_linear.dat")
    assert vips_core.split_difference(difference, weight, [0.9, 0.1]) == pytest.approx([0.18, 0.02])


def test_split_target_beyond_the_sweep_fails():
    difference, weight = vips_core.read_split(SPLIT / "split_linear.dat")
    with pytest.raises(FigureError):
        vips_core.split_difference(difference, weight, [1.05])


@pytest.mark.parametrize("name", ["split_falling.dat", "split_garbled.dat", "split_missing.dat"])
def test_bad_split_file_fails(name):
    with pytest.raises(FigureError):
        vips_core.read_split(SPLIT / name)


def test_signal_weight_keeps_the_top_and_follows_the_split():
    difference = np.linspace(0.0, 0.3, 31)
    weight = 5.0 * difference
    gain = 4.0 * difference ** 2 + 0.01
    ac = vips_core.signal_weight(difference, weight, gain)
    # the DC top weight 0.9 sits at 0.18 V, where the gain above the zero point is 0.1296
    assert np.interp(0.18, difference, ac) == pytest.approx(0.9)
    assert np.interp(0.09, difference, ac) == pytest.approx(0.9 * 0.0324 / 0.1296)
    assert ac[0] == 0


def test_signal_weight_fails_on_a_falling_or_short_split():
    difference = np.linspace(0.0, 0.3, 31)
    weight = 5.0 * difference
    with pytest.raises(FigureError):
        vips_core.signal_weight(difference, weight, 1.0 - difference)
    with pytest.raises(FigureError):
        vips_core.signal_weight(difference, weight, difference[:-1])


def test_split_table_mean_and_columns():
    slopes = dict(zip(vips_core.CORNERS, (5.0, 4.0, 8.0, 10.0, 2.0)))
    curves = {}
    for corner, slope in slopes.items():
        difference = np.linspace(0, 1, 11)
        curves[corner] = (difference, slope * difference)
    table = vips_core.split_table(curves)
    row = table[list(vips_core.TABLE_WEIGHTS).index(0.5)]
    assert row[0] == pytest.approx(0.5)
    assert row[1:6] == pytest.approx([0.1, 0.125, 0.0625, 0.05, 0.25])
    assert row[6] == pytest.approx(np.mean([0.1, 0.125, 0.0625, 0.05, 0.25]))
    text = vips_core.split_table_text(table)
    assert text.splitlines()[0] == "# weight tt ss_cold ss_hot ff_cold ff_hot mean"
    assert len(text.splitlines()) == 21


def test_split_table_without_a_corner_fails():
    difference = np.linspace(0, 1, 11)
    with pytest.raises(FigureError):
        vips_core.split_table({"tt": (difference, difference)})


# small-signal figures

def test_bench_figures_known_answers(tmp_path):
    make_vips_cases.write_core_run(tmp_path)
    figures = figures_of(tmp_path)
    assert figures["gain_db"] == pytest.approx(6.0, abs=1e-6)
    assert figures["phase_deg"] == pytest.approx(-100.0, abs=1e-6)
    assert figures["gain_phase_deg"] == pytest.approx(0.4, abs=1e-6)
    assert figures["gain_phase_ghz"] == pytest.approx(2.46)
    assert figures["crosstalk_db"] == pytest.approx(0.05, abs=1e-6)
    assert figures["crosstalk_deg"] == pytest.approx(-0.2, abs=1e-6)
    assert figures["resonance_ghz"] == pytest.approx(2.70, abs=0.01)
    assert figures["top_difference_v"] == pytest.approx(0.18)


def test_state_crosstalk_known_answer(tmp_path):
    # 2 * 0.03 - 0.05 / 2 = 0.035 dB and 2 * -0.08 + 0.2 / 2 = -0.06 deg at 2.40 GHz, the worst
    make_vips_cases.write_core_run(tmp_path)
    figures = figures_of(tmp_path)
    assert figures["state_crosstalk_db"] == pytest.approx(0.035, abs=1e-6)
    assert figures["state_crosstalk_deg"] == pytest.approx(-0.06, abs=1e-6)


def test_state_crosstalk_of_a_quadratic_admittance_is_zero():
    frequency = make_vips_cases.BAND
    alone = np.ones(len(frequency), dtype=complex)
    top = alone * np.exp(0.02 + 0.01j)
    diagonal = alone * np.exp(0.01 + 0.005j)
    assert vips_core.state_crosstalk(alone, top, diagonal, frequency) == pytest.approx((0.0, 0.0), abs=1e-9)


def test_worst_frequency_in_both_orders(tmp_path):
    for worst in (2.41e9, 2.47e9):
        folder = tmp_path / f"{worst:.0f}"
        folder.mkdir()
        make_vips_cases.write_core_run(folder, worst_hz=worst)
        assert figures_of(folder)["gain_phase_ghz"] == pytest.approx(worst / 1e9)


def test_crosstalk_keeps_its_sign(tmp_path):
    make_vips_cases.write_core_run(tmp_path, crosstalk_db=-0.3, crosstalk_deg=0.7)
    figures = figures_of(tmp_path)
    assert figures["crosstalk_db"] == pytest.approx(-0.3, abs=1e-6)
    assert figures["crosstalk_deg"] == pytest.approx(0.7, abs=1e-6)


def test_state_gain_phase_takes_the_magnitudes_of_one_state():
    frequency = make_vips_cases.BAND
    phase = np.zeros((32, len(frequency)))
    phase[3] = 0.2           # state 3 at the top magnitude
    phase[27] = -0.3         # state 3 at the lowest magnitude
    phase[8 + 5, 4] = 0.4    # state 5 at one frequency
    h = np.exp(1j * np.radians(phase))
    assert vips_core.state_gain_phase_deg(h, frequency) == pytest.approx(0.5)
    phase[8 + 5, 4] = 0.7
    h = np.exp(1j * np.radians(phase))
    assert vips_core.state_gain_phase_deg(h, frequency) == pytest.approx(0.7)


def test_worst_signed_in_both_orders():
    assert vips_core.worst_signed([0.1, -0.3]) == -0.3
    assert vips_core.worst_signed([-0.1, 0.3]) == 0.3


def test_missing_level_fails(tmp_path):
    make_vips_cases.write_core_run(tmp_path)
    (tmp_path / "ac_31.dat").unlink()
    with pytest.raises(FigureError):
        vips_core.bench_figures(tmp_path)


def test_post_script_prints_figures_and_fails_on_a_bad_run(tmp_path):
    make_vips_cases.write_core_run(tmp_path)
    script = str(ROOT / "bench" / "vips_core_post.py")
    result = subprocess.run([sys.executable, script, "core", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(6.0, abs=1e-4)
    (tmp_path / "crosstalk_1.dat").write_text("garbled\n")
    result = subprocess.run([sys.executable, script, "core", str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


# tank trade

def test_tank_text_sets_both_halves():
    text = vips_trade.tank_text(vips_trade.TANK.read_text(), 6.5, 7)
    assert text.count("w=6.5 l=6.5") == 2
    assert text.count("w=1.41 l=7\n") == 2


def test_tank_text_without_its_lines_fails():
    with pytest.raises(FigureError):
        vips_trade.tank_text("* empty\n", 6, 4.5)


def test_point_row_takes_the_worst_corner_in_both_orders(tmp_path):
    corners = ["tt", "ss_hot"]
    for order, values in (("a", (0.2, 0.6)), ("b", (0.6, 0.2))):
        for corner, spread, crosstalk_db in zip(corners, values, (-0.02, 0.08) if order == "a" else (0.08, -0.02)):
            folder = tmp_path / order / "run" / "spec" / "vips_core" / corner
            folder.mkdir(parents=True)
            make_vips_cases.write_core_run(folder, phase_spread_deg=spread, crosstalk_db=crosstalk_db)
        row = vips_trade.point_row(tmp_path / order, corners)
        assert row["gain_phase_deg"] == pytest.approx(0.6, abs=1e-6)
        assert row["crosstalk_db"] == pytest.approx(0.08, abs=1e-6)


def test_point_row_with_a_missing_corner_fails(tmp_path):
    folder = tmp_path / "run" / "spec" / "vips_core" / "tt"
    folder.mkdir(parents=True)
    make_vips_cases.write_core_run(folder)
    with pytest.raises(FigureError):
        vips_trade.point_row(tmp_path, ["tt", "ff_cold"])


def test_table_rows_match_the_header(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(vips_trade, "MIM_SIDES_UM", (6.0,))
    monkeypatch.setattr(vips_trade, "DEQ_LENGTHS_UM", (4.5,))
    folder = tmp_path / vips_trade.point_name(6.0, 4.5) / "run" / "spec" / "vips_core" / "tt"
    folder.mkdir(parents=True)
    make_vips_cases.write_core_run(folder, phase_spread_deg=0.4)
    vips_trade.table(tmp_path, ["tt"])
    rows = [line for line in capsys.readouterr().out.splitlines() if line.startswith("|")]
    assert len({line.count("|") for line in rows}) == 1
    assert "| 6 | 4.5 | 2.700 | 0.40 |" in rows[-1]


def test_split_tool_writes_the_table_and_fails_without_a_corner(tmp_path):
    script = str(ROOT / "tools" / "vips_split.py")
    for corner, slope in zip(vips_core.CORNERS, (5.0, 6.0, 8.0, 10.0, 5.0)):
        folder = tmp_path / "spec" / "vips_core" / corner
        folder.mkdir(parents=True)
        make_vips_cases.write_core_run(folder, split_slope=slope)
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    row = result.stdout.splitlines()[-2].split()
    assert row[0] == "0.90"
    assert [float(value) for value in row[1:]] == pytest.approx([0.18, 0.15, 0.1125, 0.09, 0.18, 0.1425])
    shutil.rmtree(tmp_path / "spec" / "vips_core" / "ff_hot")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode != 0


def test_split_tool_places_weights_on_the_signal_split(tmp_path):
    for corner in vips_core.CORNERS:
        folder = tmp_path / "spec" / "vips_core" / corner
        folder.mkdir(parents=True)
        make_vips_cases.write_core_run(folder, split_slope=5.0, signal_power=2)
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "vips_split.py"), str(tmp_path)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    rows = {line.split()[0]: line.split()[1:] for line in result.stdout.splitlines()[1:]}
    # a signal split that grows as the square of the difference puts half the top weight at 0.18 / sqrt(2)
    assert [float(value) for value in rows["0.45"]] == pytest.approx([0.18 / np.sqrt(2)] * 6, abs=2e-3)
