"""Tests of the grid sweep's worst-crossing table."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "grid"
SCRIPT = ROOT / "tools" / "grid_worst.py"
sys.path.insert(0, str(ROOT / "tools"))

import grid  # noqa: E402
import grid_worst  # noqa: E402


def run(values, *extra):
    return subprocess.run([sys.executable, str(SCRIPT), str(values), *extra], capture_output=True, text=True)


def worst_table(stdout):
    table = {}
    for line in stdout.splitlines()[1:]:
        if not line.strip():
            break
        row, value, _, crossing = line.split()
        table[row] = (float(value), crossing)
    return table


def test_known_answer():
    result = run(CASES / "known" / "values.csv", "--top", "2")
    assert result.returncode == 0, result.stderr
    table = worst_table(result.stdout)
    assert table == {
        "phase_variation": (0.874, "ff_1v7_hot_rhigh_chigh"),
        "max_gain": (9.41, "ss_1v7_hot_rhigh_clow"),
        "gain_range": (10.93, "ss_1v7_hot_rhigh_clow"),
        "range_step": (6.75, "ss_1v7_hot_rhigh_clow"),
        "step_error": (0.264, "tt_1v9_cold_rlow_chigh"),
        "range_gap": (0.207, "ss_1v7_hot_rhigh_clow"),
    }
    listed = result.stdout.split("crossings\n")[1].split()
    assert listed == ["0.874", "deg", "ff_1v7_hot_rhigh_chigh", "0.512", "deg", "tt_1v9_cold_rlow_chigh"]


@pytest.mark.parametrize("case, worse", [("alpha_worse", "alpha"), ("beta_worse", "beta")])
def test_worst_in_both_orders(case, worse):
    result = run(CASES / case / "values.csv")
    assert result.returncode == 0, result.stderr
    table = worst_table(result.stdout)
    assert table == {
        "phase_variation": (0.70, worse),
        "max_gain": (9.50, worse),
        "gain_range": (10.10, worse),
        "range_step": (5.20, worse),
        "step_error": (0.31, worse),
    }


def test_range_step_worst_on_either_side():
    values = {"low": 5.6, "high": 6.5}
    assert grid_worst.ranked(values, 6.0)[0][0] == "high"
    values = {"low": 5.4, "high": 6.5}
    assert grid_worst.ranked(values, 6.0)[0][0] == "low"


@pytest.mark.parametrize("values", [
    CASES / "garbled" / "values.csv",
    CASES / "missing_row" / "values.csv",
    CASES / "known" / "ac" / "ff_1v7_hot_rhigh_chigh" / "post.log",
    CASES / "absent" / "values.csv",
])
def test_bad_input_fails(values):
    result = run(values)
    assert result.returncode != 0
    assert "grid_worst:" in result.stderr


def test_grid_has_every_crossing():
    names = [name for name, *_ in grid.crossings()]
    assert len(names) == len(set(names)) == 80
    assert "ff_1v7_hot_rhigh_chigh" in names
    text = grid.configuration()
    assert text.count("[[corner]]") == 80
    assert 'include = "signoff/vga.toml"' in text
