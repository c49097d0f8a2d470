import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
sys.path.insert(0, str(ROOT))

import vips_trim  # noqa: E402
from model.figures import FigureError  # noqa: E402


def write_point(path, vout, vin=1.0):
    path.write_text(f"2.44e9 {vout.real:.9g} {vout.imag:.9g} 2.44e9 {vin.real:.9g} {vin.imag:.9g}\n")


def test_best_code_finds_the_zero_crossing():
    residuals = 0.002 * (np.arange(32) - 20.3)
    assert vips_trim.best_code(residuals) == 20


def test_best_code_with_falling_residuals():
    residuals = -0.002 * (np.arange(32) - 7.6)
    assert vips_trim.best_code(residuals) == 8


def test_best_code_rejects_a_short_or_broken_sweep():
    with pytest.raises(FigureError):
        vips_trim.best_code(np.zeros(31))
    residuals = np.zeros(32)
    residuals[3] = np.nan
    with pytest.raises(FigureError):
        vips_trim.best_code(residuals)


def test_axis_phase_of_a_residual_equal_to_the_weight_is_45_degrees():
    assert vips_trim.axis_phase_deg(0.2, weight=0.2) == pytest.approx(45.0)
    assert vips_trim.axis_phase_deg(-0.01) == pytest.approx(math.degrees(math.atan(0.01 / vips_trim.LOWEST_WEIGHT)))


def test_residual_weight_keeps_its_sign(tmp_path):
    write_point(tmp_path / "reference.dat", complex(-1.8, 0.2))
    write_point(tmp_path / "leak.dat", complex(-0.018, 0.002))
    assert vips_trim.residual_weight(tmp_path, "i", "leak", "reference") == pytest.approx(0.009)
    write_point(tmp_path / "leak.dat", complex(0.036, -0.004))
    assert vips_trim.residual_weight(tmp_path, "i", "leak", "reference") == pytest.approx(-0.018)


def test_residual_weight_fails_on_a_missing_file(tmp_path):
    write_point(tmp_path / "reference.dat", complex(-1.8, 0.2))
    with pytest.raises((FigureError, OSError)):
        vips_trim.residual_weight(tmp_path, "i", "leak", "reference")


def test_condition_names_read_as_temperature_and_supply():
    assert vips_trim.condition_name(-40, 1.8) == "m40c_1v8"
    assert vips_trim.condition_name(85, 1.7) == "85c_1v7"
