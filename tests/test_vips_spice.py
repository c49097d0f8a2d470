import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "vips_spice"
sys.path.insert(0, str(ROOT / "tools"))

import vips_spice  # noqa: E402


def orders(cells="cells.v", kit="kit.spice"):
    return (vips_spice.verilog_port_order((CASES / cells).read_text()),
            vips_spice.spice_port_order((CASES / kit).read_text()))


def test_tiny_module_known_answer():
    text = vips_spice.convert((CASES / "raw.spice").read_text(), *orders())
    assert text.strip() == (CASES / "expected.spice").read_text().strip()


def test_command_writes_the_netlist(tmp_path):
    output = tmp_path / "out.spice"
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "vips_spice.py"), str(CASES / "raw.spice"),
                             str(CASES / "cells.v"), str(CASES / "kit.spice"), str(output)],
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    assert "X0 a0 a1 vss vss vdd vdd 1 sky130_fd_sc_hd__nor4b_1" in output.read_text()


def test_cell_missing_from_the_kit_fails():
    yosys_order, kit_order = orders()
    del kit_order["sky130_fd_sc_hd__clkinv_1"]
    with pytest.raises(vips_spice.NetlistError, match="clkinv_1 is not in the kit"):
        vips_spice.convert((CASES / "raw.spice").read_text(), yosys_order, kit_order)


def test_cell_missing_from_yosys_fails():
    yosys_order, kit_order = orders()
    del yosys_order["sky130_fd_sc_hd__nor4b_1"]
    with pytest.raises(vips_spice.NetlistError, match="no port list"):
        vips_spice.convert((CASES / "raw.spice").read_text(), yosys_order, kit_order)


def test_unknown_port_fails():
    yosys_order, kit_order = orders()
    yosys_order["sky130_fd_sc_hd__nor4b_1"] = ["A", "Y", "B_N"]
    with pytest.raises(vips_spice.NetlistError, match="no port B_N"):
        vips_spice.convert((CASES / "raw.spice").read_text(), yosys_order, kit_order)


def test_unconnected_kit_port_fails():
    yosys_order, kit_order = orders()
    kit_order["sky130_fd_sc_hd__clkinv_1"].insert(1, "B")
    with pytest.raises(vips_spice.NetlistError, match="port B of sky130_fd_sc_hd__clkinv_1 is not connected"):
        vips_spice.convert((CASES / "raw.spice").read_text(), yosys_order, kit_order)


def test_jumper_source_fails():
    raw = (CASES / "raw.spice").read_text().replace("X1 1 y", "V0 1 y DC 0\nX1 1 y")
    with pytest.raises(vips_spice.NetlistError, match="not a cell instance"):
        vips_spice.convert(raw, *orders())


def test_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "vips_spice.py"), str(CASES / "absent.spice"),
                             str(CASES / "cells.v"), str(CASES / "kit.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert not (tmp_path / "out.spice").exists()
