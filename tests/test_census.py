import subprocess
import sys

import pytest
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "census"
sys.path.insert(0, str(ROOT / "tools"))

import census  # noqa: E402


def run(*names):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "census.py"), *[str(CASES / name) for name in names]],
                          capture_output=True, text=True)


def test_clean_channel_counts():
    counts, faults = census.census([(CASES / "clean.spice").read_text()])
    assert faults == []
    assert counts["gm"]["sky130_fd_pr__nfet_01v8"] == 2
    assert counts["bias"]["sky130_fd_pr__pfet_01v8"] == 1
    assert counts["inductor"] == {"L": 1, "R": 1}
    assert counts["vga"]["inductor"] == 2
    result = run("clean.spice")
    assert result.returncode == 0
    assert "devices in one channel: C 1, L 2, R 2, cap_mim_m3_1 1, nfet_01v8 5, pfet_01v8 1, res_high_po 2" in result.stdout


def test_ideal_source_fails():
    result = run("ideal_source.spice")
    assert result.returncode == 1
    assert "dac: Videal" in result.stdout


def test_foreign_device_fails():
    result = run("hvt_device.spice")
    assert result.returncode == 1
    assert "pfet_01v8_hvt" in result.stdout


def test_missing_block_fails():
    result = run("missing_dac.spice")
    assert result.returncode != 0
    assert "no .subckt for dac" in result.stderr


def test_missing_file_fails():
    result = run("absent.spice")
    assert result.returncode != 0


def test_nested_foreign_device_fails():
    result = run("nested_hvt.spice")
    assert result.returncode == 1
    assert "dac_inv: XMP" in result.stdout


def test_extracted_core_passes():
    counts, faults = census.census([(CASES / "extracted_core.spice").read_text()])
    assert faults == []
    assert counts["core"]["C"] == 2
    assert counts["dac"]["C"] == 2
    assert counts["bias"]["C"] == 1
    assert counts["core"]["sky130_fd_pr__res_high_po_1p41"] == 1
    assert "gm" not in counts


def test_wiring_capacitor_outside_the_drawn_blocks_fails():
    result = run("stray_wire_cap.spice")
    assert result.returncode == 1
    assert "vga: Cw7" in result.stdout


def test_core_naming_a_missing_block_fails():
    text = (CASES / "clean.spice").read_text().replace(".subckt gm ", ".subckt gm_renamed ")
    try:
        census.census([text])
    except ValueError as error:
        assert "no .subckt for gm" in str(error)
    else:
        raise AssertionError("a core that names a missing gm passed")


# Interpolator

def run_vips(*names, top="vips"):
    return subprocess.run([sys.executable, str(ROOT / "tools" / "census.py"), "--top", top,
                           *[str(CASES / name) for name in names]], capture_output=True, text=True)


def test_interpolator_counts_the_cells_own_devices():
    counts, faults = census.census([(CASES / name).read_text() for name in ("vips_clean.spice", "vips_cells.spice")], ["vips"])
    assert faults == []
    assert counts["polarity_quad"]["sky130_fd_pr__nfet_01v8"] == 2
    assert counts["vips_weight"]["sky130_fd_sc_hd__nor2_1"] == 1
    assert "sky130_fd_sc_hd__probe_p_8" not in counts
    result = run_vips("vips_clean.spice", "vips_cells.spice")
    assert result.returncode == 0, result.stdout + result.stderr
    assert ("devices in one interpolator: C 1, L 2, R 2, cap_mim_m3_1 1, nfet_01v8 10, pfet_01v8 1, "
            "pfet_01v8_hvt 3, res_high_po 1") in result.stdout


def test_interpolator_hvt_outside_a_cell_fails():
    text = (CASES / "vips_clean.spice").read_text().replace(
        "i_neg i_sign vdd vdd sky130_fd_pr__pfet_01v8 ", "i_neg i_sign vdd vdd sky130_fd_pr__pfet_01v8_hvt ")
    counts, faults = census.census([text, (CASES / "vips_cells.spice").read_text()], ["vips"])
    assert faults == ["vips_dac: XM2 i_neg i_sign vdd"]


def test_interpolator_foreign_device_inside_a_cell_fails():
    text = (CASES / "vips_clean.spice").read_text().replace("sky130_fd_sc_hd__clkinv_1", "sky130_fd_sc_hd__probe_p_8")
    counts, faults = census.census([text, (CASES / "vips_cells.spice").read_text()], ["vips"])
    assert faults == ["sky130_fd_sc_hd__probe_p_8: X0 X A VGND"]


def test_interpolator_without_its_cells_fails():
    result = run_vips("vips_clean.spice")
    assert result.returncode == 1
    assert "vips_weight: X0" in result.stdout


def test_interpolator_missing_block_fails():
    text = (CASES / "vips_clean.spice").read_text().replace(".subckt vips_dac ", ".subckt vips_dac_renamed ")
    with pytest.raises(ValueError, match="no .subckt for vips_dac"):
        census.census([text, (CASES / "vips_cells.spice").read_text()], ["vips"])


def test_interpolator_ac_bench_tops():
    counts, faults = census.census([(CASES / name).read_text() for name in ("vips_clean.spice", "vips_cells.spice")],
                                   ["vips_analog", "vips_weight", "vips_weight"])
    assert faults == []
    assert census.flattened(counts, ["vips_analog", "vips_weight", "vips_weight"])["sky130_fd_pr__pfet_01v8_hvt"] == 6
