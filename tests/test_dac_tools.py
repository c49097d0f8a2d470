import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))

import dac_share  # noqa: E402
import dac_taps  # noqa: E402


def segment(name, lower, upper, length):
    return f"{name} {lower} {upper} vss sky130_fd_pr__res_high_po w=2.85 l={length}"


def test_tap_positions_equal_segments():
    text = "\n".join([segment("XRS0", "low", "dump0", 5), segment("XRS1", "dump0", "load0", 5),
                      segment("XRS2", "load0", "high", 5)])
    places = dac_share.tap_positions(text)
    assert places["dump0"] == pytest.approx(1 / 3)
    assert places["load0"] == pytest.approx(2 / 3)


def test_tap_positions_parallel_copies_halve():
    ohms = dac_taps.segment_ohms(2.85, 5)
    length = dac_taps.length_for(2.85, 2 * ohms)
    text = "\n".join([segment("XRS0", "low", "dump0", 5), segment("XRS1a", "dump0", "high", length),
                      segment("XRS1b", "dump0", "high", length)])
    assert dac_share.tap_positions(text)["dump0"] == pytest.approx(0.5, abs=1e-3)


def test_tap_positions_broken_string_fails():
    text = "\n".join([segment("XRS0", "low", "dump0", 5), segment("XRS1", "load0", "high", 5)])
    with pytest.raises(ValueError):
        dac_share.tap_positions(text)


def test_gate_differences_logistic():
    scale = 0.03
    difference = np.linspace(-0.2, 0.2, 401)
    share = 1 / (1 + np.exp(-difference / scale))
    targets, found = dac_taps.gate_differences(difference, share, 0.92, 0.75)
    assert targets[15] == pytest.approx(0.92)
    assert targets[0] == pytest.approx(0.92 * 10 ** (-11.25 / 20))
    assert found == pytest.approx(scale * np.log(targets / (1 - targets)), abs=2e-4)


def test_gate_differences_not_monotonic_fails():
    difference = np.array([-0.1, 0.0, 0.1, 0.2])
    share = np.array([0.2, 0.6, 0.5, 0.95])
    with pytest.raises(SystemExit):
        dac_taps.gate_differences(difference, share, 0.92, 0.75)


def test_string_lines_symmetric_about_centre():
    differences = np.linspace(-0.05, 0.1, 16)
    lines, total = dac_taps.string_lines(differences, 0.25, 20e-6, 2.85, 0.5)
    places = dac_share.tap_positions("\n".join(lines))
    for code in range(16):
        assert places[f"load{code}"] + places[f"dump{code}"] == pytest.approx(1.0, abs=2e-3)
        # lengths are rounded to 10 nm, which moves a tap by up to 1% of the span
        assert 0.25 * (places[f"load{code}"] - places[f"dump{code}"]) == pytest.approx(differences[code], abs=2.5e-3)


def test_missing_table_fails(tmp_path):
    with pytest.raises(SystemExit):
        dac_taps.read_table(tmp_path / "absent.txt")


# mean share over runs

CASES = ROOT / "tests" / "cases"


def test_mean_shares_one_run():
    # high range 0.75 dB a code, low range 0.55 dB a code, so 0.65 dB on average
    shares = dac_share.mean_shares([CASES / "ac"], 0.92)
    assert shares[15] == pytest.approx(0.92)
    assert shares == pytest.approx(0.92 * 10 ** (-0.65 * (15 - np.arange(16)) / 20), rel=1e-6)


def test_mean_shares_two_runs_in_either_order():
    # steps of 0.75, 0.55, 0.95 and 0.55 dB average to 0.70 dB
    expected = 0.92 * 10 ** (-0.70 * (15 - np.arange(16)) / 20)
    forward = dac_share.mean_shares([CASES / "ac", CASES / "dac" / "steep"], 0.92)
    backward = dac_share.mean_shares([CASES / "dac" / "steep", CASES / "ac"], 0.92)
    assert forward == pytest.approx(expected, rel=1e-6)
    assert backward == pytest.approx(expected, rel=1e-6)


def test_mean_shares_missing_run_fails(tmp_path):
    with pytest.raises(ValueError):
        dac_share.mean_shares([CASES / "ac", tmp_path / "absent"], 0.92)


def test_mean_shares_no_run_fails():
    with pytest.raises(ValueError):
        dac_share.mean_shares([], 0.92)


def test_mean_shares_garbled_run_fails(tmp_path):
    for path in (CASES / "ac").glob("ac_*.dat"):
        (tmp_path / path.name).write_text(path.read_text())
    (tmp_path / "ac_hi_07.dat").write_text("2.44e9 not a number\n")
    with pytest.raises(ValueError):
        dac_share.mean_shares([tmp_path], 0.92)


# logistic past the table's ends

def test_gate_differences_reach_past_table():
    scale = 0.03
    difference = np.linspace(-0.02, 0.2, 221)
    share = 1 / (1 + np.exp(-difference / scale))
    targets, found = dac_taps.gate_differences(difference, share, 0.92, 0.75)
    assert found[0] < difference[0]
    assert found == pytest.approx(scale * np.log(targets / (1 - targets)), abs=2e-4)


def test_gate_differences_too_far_past_table_fails():
    scale = 0.03
    difference = np.linspace(0.0, 0.1, 101)
    share = 1 / (1 + np.exp(-difference / scale))
    with pytest.raises(SystemExit):
        dac_taps.gate_differences(difference, share, 0.92, 0.75)
