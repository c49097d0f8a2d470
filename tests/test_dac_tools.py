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
