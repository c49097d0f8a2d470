"""Known-answer tests of the interpolator core's figures, split table and tank trade."""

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
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    printed = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(printed["gain_db"]) == pytest.approx(6.0, abs=1e-4)
    (tmp_path / "crosstalk_1.dat").write_text("garbled\n")
    result = subprocess.run([sys.executable, script, str(tmp_path)], capture_output=True, text=True)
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
