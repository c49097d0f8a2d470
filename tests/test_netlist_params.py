"""Subcircuit parameters in the model's netlist reader."""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import netlist  # noqa: E402

TOP = """.subckt top a b
X1 a b inductor
X2 b a inductor henry=12n
.ends
"""


def elements(text):
    inductor = (ROOT / "ip" / "inductor.spice").read_text()
    _, found = netlist.flatten(netlist.read_subcircuits(text, inductor), "top")
    return {element.path: element.value for element in found}


def test_inductor_default_and_given_value():
    values = elements(TOP)
    assert values["x1.l1"] == pytest.approx(18e-9)
    assert values["x1.r1"] == 34.5
    assert values["x2.l1"] == pytest.approx(12e-9)
    assert values["x2.r1"] == pytest.approx(23.0)


def test_expression_known_answers():
    assert netlist.evaluate("{2*a-b/4}", {"a": 3.0, "b": 8.0}) == pytest.approx(4.0)
    assert netlist.evaluate("{-1.5k+500}", {}) == pytest.approx(-1000.0)
    assert netlist.evaluate("2.2p", {}) == pytest.approx(2.2e-12)


@pytest.mark.parametrize("text", ["{henry*2}", "{2**3}", "{a(1)}", "{1+}", "{1"])
def test_unreadable_or_unknown_expression_fails(text):
    with pytest.raises(netlist.NetlistError):
        netlist.evaluate(text, {"a": 1.0})
