import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "draws"
sys.path.insert(0, str(ROOT / "tools"))

import mismatch_draws  # noqa: E402


def run(*names):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "mismatch_draws.py"), *[str(CASES / name) for name in names]],
                          capture_output=True, text=True)


def test_known_spread():
    # gain ranges 11.0 to 11.6 dB in 0.2 dB steps: sample sigma 0.2 * sqrt(5 / 3)
    found = mismatch_draws.spread(mismatch_draws.read_samples(CASES / "known.csv"), 0.5)
    assert found["samples"] == 4
    assert found["gain_range_sigma_db"] == pytest.approx(0.258199, rel=1e-5)
    assert found["step_error_mean_db"] == pytest.approx(0.3)
    assert found["step_error_sigma_db"] == pytest.approx(0.216025, rel=1e-5)
    assert found["step_error_worst_db"] == pytest.approx(0.6)
    assert found["worst_sample"] == 4
    assert found["holds"] is False


def test_other_corners_and_rows_are_left_out():
    samples = mismatch_draws.read_samples(CASES / "known.csv")
    assert sorted(samples["step_error_mismatch"]) == [1, 2, 3, 4]
    assert max(samples["step_error_mismatch"].values()) == pytest.approx(0.6)


@pytest.mark.parametrize("name, sample", [("worst_first.csv", 1), ("worst_last.csv", 3)])
def test_worst_sample_in_either_order(name, sample):
    found = mismatch_draws.spread(mismatch_draws.read_samples(CASES / name), 0.5)
    assert found["worst_sample"] == sample
    assert found["step_error_worst_db"] == pytest.approx(0.45)
    assert found["holds"] is True


def test_pooled_draws_keep_every_sample():
    result = run("worst_first.csv", "known.csv")
    assert result.returncode == 0, result.stderr
    pooled = [line for line in result.stdout.splitlines() if line.startswith("| pooled")][0]
    cells = [cell.strip() for cell in pooled.strip("|").split("|")]
    assert cells[1] == "7"
    assert cells[5] == "0.600"
    assert cells[6].endswith("known.csv 4")
    assert cells[7] == "no"


@pytest.mark.parametrize("name", ["missing.csv", "garbled.csv", "no_gain_range.csv"])
def test_bad_input_fails(name):
    result = run(name)
    assert result.returncode != 0
    assert "mismatch_draws:" in result.stderr
