"""Known-answer tests of the channel model's arithmetic."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import bench, netlist, operating_point  # noqa: E402
from model.channel import BOLTZMANN, Side, Slice, output_noise  # noqa: E402
from model.figures import CODES, FigureError  # noqa: E402
from model.mismatch import (Feeds, Mismatch, String, feed_devices, pfet_threshold_sigma, replica_fingers,  # noqa: E402
                            threshold_sigma)
from model.parameters import Roles, summed_record  # noqa: E402

RECORD_NAMES = ("gm", "gmbs", "gds", "cgg", "cdd", "cdg", "cds", "css", "csd", "csg",
                "cgso", "cgdo", "cj_drain", "cj_source")


def record(**values):
    base = dict.fromkeys(RECORD_NAMES + ("drain_noise",), 0.0)
    base.update(values)
    return base


def quiet_slice(**parts):
    """A slice that adds nothing at the output unless its devices are given."""
    return Slice(parts.get("pair", record()), parts.get("load", record(gm=1e-3)), parts.get("dump", record()),
                 c_x=parts.get("c_x", 0.0))


def tank(inductance=12e-9, capacitance=0.3e-12, r_deq=2000.0, r_series=1e-9):
    return {"inductance": inductance, "r_series": r_series, "c_tank": capacitance, "r_deq": r_deq,
            "c_wire": 0.0, "mixer": {"c_couple": 1e-30, "r_bias": 1e30, "c_gate": 0.0}}


# single pole at node X

def test_share_is_a_single_pole_with_known_phase():
    g, c = 10e-3, 1e-12
    omega = g / c  # the pole of 2g against c sits at 2g/c, so the phase here is -atan(0.5)
    part = quiet_slice(pair=record(gm=5e-3), load=record(gm=g), dump=record(gm=g), c_x=c)
    share = part.admittances(omega)[1]
    assert abs(share) == pytest.approx(1 / math.sqrt(4 + 1), rel=1e-9)
    assert math.degrees(np.angle(share)) == pytest.approx(-math.degrees(math.atan(0.5)), abs=1e-9)


def test_share_follows_the_load_device():
    omega = 2 * math.pi * 2.44e9
    strong = quiet_slice(load=record(gm=20e-3), dump=record(gm=5e-3)).admittances(omega)[1]
    weak = quiet_slice(load=record(gm=5e-3), dump=record(gm=20e-3)).admittances(omega)[1]
    assert abs(strong) == pytest.approx(0.8)
    assert abs(weak) == pytest.approx(0.2)


# tank

def test_tank_resonance_and_q():
    inductance, capacitance, r_deq = 12e-9, 0.3e-12, 2000.0
    side = Side({"a": quiet_slice()}, {}, tank(inductance, capacitance, r_deq))
    resonance = 1 / (2 * math.pi * math.sqrt(inductance * capacitance))
    z_peak = side.output_impedance(2 * math.pi * resonance)
    assert z_peak.real == pytest.approx(r_deq, rel=1e-6)
    assert abs(np.angle(z_peak)) < 1e-6

    # upper 3 dB edge, where wC - 1/wL = 1/R, and the bandwidth f0 / Q with Q = R sqrt(C/L)
    half = 1 / (2 * r_deq * capacitance)
    omega_edge = half + math.sqrt(half ** 2 + 1 / (inductance * capacitance))
    edge = side.output_impedance(omega_edge)
    assert abs(edge) / r_deq == pytest.approx(1 / math.sqrt(2), rel=1e-4)
    assert math.degrees(np.angle(edge)) == pytest.approx(-45, abs=0.01)
    q = r_deq * math.sqrt(capacitance / inductance)
    omega_lower = omega_edge - 2 * half
    assert (omega_edge - omega_lower) / (2 * math.pi) == pytest.approx(resonance / q, rel=1e-9)


def test_tank_below_resonance_leads():
    side = Side({"a": quiet_slice()}, {}, tank())
    resonance = 1 / (2 * math.pi * math.sqrt(12e-9 * 0.3e-12))
    assert np.angle(side.output_impedance(2 * math.pi * 0.9 * resonance)) > 0
    assert np.angle(side.output_impedance(2 * math.pi * 1.1 * resonance)) < 0


def test_resistor_noise_of_a_tank_at_resonance():
    temp_k = 300.0
    side = Side({"a": quiet_slice()}, {}, tank(r_deq=2000.0))
    resonance = 1 / (2 * math.pi * math.sqrt(12e-9 * 0.3e-12))
    noise = output_noise(side, 2 * math.pi * resonance, temp_k, 1 / 50)
    assert noise == pytest.approx(4 * BOLTZMANN * temp_k * 2000.0, rel=1e-6)


def test_device_noise_reaches_the_output_by_its_share():
    # a pair's drain noise at node X takes the same path as its signal: share times Z_out
    temp_k, r_deq, density = 300.0, 1000.0, 1e-22
    part = quiet_slice(pair=record(gm=10e-3, drain_noise=density), load=record(gm=30e-3), dump=record(gm=10e-3))
    side = Side({"a": part}, {}, tank(r_deq=r_deq))
    omega = 2 * math.pi / (2 * math.pi * math.sqrt(12e-9 * 0.3e-12))
    share = part.admittances(omega)[1]
    expected = density * abs(share * side.output_impedance(omega)) ** 2 + 4 * BOLTZMANN * temp_k * abs(
        side.output_impedance(omega)) ** 2 / r_deq
    assert output_noise(side, omega, temp_k, 1 / 50) == pytest.approx(expected, rel=1e-9)
    assert abs(share) == pytest.approx(0.75, rel=1e-6)


def test_gain_of_a_pair_into_a_resistor():
    # pair gm into a quad that sends every amp to a 1 kohm tank at resonance: gain is -gm R
    gm, r_deq = 10e-3, 1000.0
    part = quiet_slice(pair=record(gm=gm), load=record(gm=1.0))
    inputs = {"a": {"c_couple": 1.0, "r_bias": 1e30, "c_gate": 0.0}}
    side = Side({"a": part}, inputs, tank(r_deq=r_deq))
    resonance = 1 / (2 * math.pi * math.sqrt(12e-9 * 0.3e-12))
    h = side.response(2 * math.pi * resonance)
    assert h.real == pytest.approx(-gm * r_deq, rel=1e-6)


# worst picks

@pytest.mark.parametrize("model, transistor", [(0.9, 0.6), (0.6, 0.9)])
def test_agreement_is_a_magnitude(model, transistor):
    figures = {"phase_var_deg": model, "gain_range_db": 11.0, "step_error_db": 0.2, "max_gain_db": 12.0}
    other = dict(figures, phase_var_deg=transistor)
    lines = dict(bench.comparison(figures, other))
    assert lines["phase_var_error_deg"] == pytest.approx(0.3)
    assert lines["phase_var_deg"] == model
    assert lines["phase_var_transistor_deg"] == transistor


@pytest.mark.parametrize("levels", [{"a": 1.20, "b": 1.30}, {"b": 1.30, "a": 1.20}])
def test_tap_node_takes_the_nearest(levels):
    assert Mismatch.tap_node(levels, 1.2004) == "a"
    assert Mismatch.tap_node(levels, 1.2996) == "b"
    assert Mismatch.tap_node(levels, 1.25) is None


# string and matching

STRING = """\
.subckt dac vss
XR0 low tap0 vss sky130_fd_pr__res_high_po w=1 l=1
XR1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1 l=1
XR2a tap1 high vss sky130_fd_pr__res_high_po w=1 l=2
XR2b tap1 high vss sky130_fd_pr__res_high_po w=1 l=2
.ends
.subckt vga
Xdac vss dac
.ends
"""


def string_of(text):
    devices, _ = netlist.flatten(netlist.read_subcircuits(text), "vga")
    return String(devices, instance="xdac")


def test_string_ratios(tmp_path):
    text = STRING.replace("tap0", "load0").replace("tap1", "dump0")
    string = string_of(text)
    assert string.nodes == ["xdac.low", "xdac.load0", "xdac.dump0", "xdac.high"]
    resistances = [[(0.0, 100.0)], [(0.0, 100.0)], [(0.0, 200.0), (0.0, 200.0)]]
    ratios = string.tap_ratios(resistances, [[0.0], [0.0], [0.0, 0.0]])
    assert [ratios[node] for node in string.nodes] == pytest.approx([0, 1 / 3, 2 / 3, 1])

    # one body 10 % high raises every tap above it
    ratios = string.tap_ratios(resistances, [[0.1], [0.0], [0.0, 0.0]])
    assert ratios["xdac.load0"] == pytest.approx(110 / 310)


def test_broken_string_fails():
    text = STRING.replace("tap0", "load0").replace("XR1 load0 tap1", "XR1 load0 dump5").replace("tap1", "dump0")
    with pytest.raises(FigureError):
        string_of(text)


def test_width_of_a_fixed_width_resistor_comes_from_its_model():
    text = STRING.replace("XR1 tap0 tap1 vss sky130_fd_pr__res_high_po w=1 l=1",
                          "XR1 tap0 tap1 vss sky130_fd_pr__res_high_po_5p73 l=1")
    devices, _ = netlist.flatten(netlist.read_subcircuits(text), "vga")
    widths = {device.path: netlist.device_width(device) for device in devices}
    assert widths["xdac.xr1"] == pytest.approx(5.73)
    assert widths["xdac.xr0"] == pytest.approx(1.0)


def test_device_without_a_width_fails():
    text = STRING.replace("XR0 low tap0 vss sky130_fd_pr__res_high_po w=1 l=1",
                          "XR0 low tap0 vss sky130_fd_pr__res_high_po l=1")
    devices, _ = netlist.flatten(netlist.read_subcircuits(text), "vga")
    with pytest.raises(netlist.NetlistError):
        netlist.device_width(next(device for device in devices if device.path == "xdac.xr0"))


REPLICAS = """\
.subckt dac vss vx_rep
XMH1 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMH2 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XML low low vx_rep vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20
XMSD sink sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMSS low sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
.ends
.subckt vga
Xdac vss vx_rep dac
.ends
"""


def replicas_of(text):
    devices, _ = netlist.flatten(netlist.read_subcircuits(text), "vga")
    return devices


def test_replica_fingers_are_the_diodes_at_each_end():
    devices = replicas_of(REPLICAS)
    assert sorted(device.path for device in replica_fingers(devices, "high")) == ["xdac.xmh1", "xdac.xmh2"]
    assert [device.path for device in replica_fingers(devices, "low")] == ["xdac.xml"]


def test_missing_replica_fails():
    devices = replicas_of(REPLICAS.replace("XML low low", "XML low sink"))
    with pytest.raises(FigureError):
        replica_fingers(devices, "low")


def test_threshold_sigma_of_a_quad_finger():
    # kit geometry factor 1.5903 at 4 um by 0.15 um
    assert threshold_sigma(3.356e-3, 4.0, 0.15) == pytest.approx(3.356e-3 * 1.5903 / math.sqrt(0.6), rel=1e-3)
    assert threshold_sigma(3.356e-3, 32.0, 0.15) < threshold_sigma(3.356e-3, 4.0, 0.15) / 2


# replica feeds

FEEDS = """\
.subckt bias vdd vss vtail vfeed vcm_in
XMPF vfeed vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=108 l=0.5 nf=10
XMNFC vfeed vcm_in nfeed vss sky130_fd_pr__nfet_01v8 w=1.333 l=0.15
XMNF nfeed vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25
XMNT nt vtail vss vss sky130_fd_pr__nfet_01v8 w=4.3 l=0.25
.ends
.subckt dac vdd vss vx_rep vfeed
XMF1 high vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=1200 l=0.5 nf=120
XMF2 vdd vfeed low vdd sky130_fd_pr__pfet_01v8 w=300 l=0.5 nf=30
XMSP sink vfeed vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4
XMSD sink sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMSS low sink vss vss sky130_fd_pr__nfet_01v8 w=4 l=1
XMH1 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XMH2 high high vx_rep vss sky130_fd_pr__nfet_01v8 w=4 l=0.15
XML low low vx_rep vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20
.ends
.subckt vga vdd vss
Xbias vdd vss vtail vfeed vcm_in bias
Xdac vdd vss vx_rep vfeed dac
.ends
"""
FEED_GM = {"xbias.xmpf": 1e-3, "xbias.xmnf": 0.5e-3, "xbias.xmnfc": 1e-3, "xbias.xmnt": 0.5e-3, "xdac.xmf1": 10e-3, "xdac.xmf2": 2e-3, "xdac.xmsp": 0.5e-3,
           "xdac.xmsd": 0.25e-3, "xdac.xmss": 0.25e-3, "xdac.xmh1": 2e-3, "xdac.xmh2": 2e-3, "xdac.xml": 4e-3}
CONSTANTS = {"vth": 3.356e-3, "pfet_vth": 5.856e-3, "sheet": 2.06e-2}


def feeds_of(gm=FEED_GM):
    devices = replicas_of(FEEDS)
    passives = {}
    for device in devices:
        path = netlist.mosfet_path(device)
        passives[f"@{path}[gm]"] = gm[device.path]
        passives[f"@{path}[gds]"] = 0.0
    return Feeds(devices, passives, CONSTANTS)


def only(feeds, role, draw):
    draws = {name: np.zeros(len(group)) for name, group in feeds.groups.items()}
    draws[role] = np.full(len(feeds.groups[role]), draw)
    return draws


def test_feed_roles_follow_the_nets_in_either_orientation():
    found = {role: [device.path for device in group] for role, group in feed_devices(replicas_of(FEEDS)).items()}
    assert found == {"reference": ["xbias.xmnf"], "diode": ["xbias.xmpf"], "high": ["xdac.xmf1"],
                     "low": ["xdac.xmf2"], "sink_feed": ["xdac.xmsp"], "sink_diode": ["xdac.xmsd"],
                     "sink": ["xdac.xmss"]}


def test_missing_feed_fails():
    with pytest.raises(FigureError):
        feed_devices(replicas_of(FEEDS.replace("XMSS low sink", "XMSS vss sink")))


def test_replica_threshold_moves_the_span_by_itself_on_an_open_string():
    feeds = feeds_of()
    assert feeds.span_shift(only(feeds, "high_replica", 2e-3), 1e12) == pytest.approx(2e-3)
    assert feeds.span_shift(only(feeds, "low_replica", 2e-3), 1e12) == pytest.approx(-2e-3)


def test_string_shares_a_replica_shift():
    # 1 kohm against 4 mS at each end: the span keeps 1 / (1 + 0.25 + 0.25) of the shift
    feeds = feeds_of()
    assert feeds.span_shift(only(feeds, "high_replica", 3e-3), 1e3) == pytest.approx(2e-3)


def test_feed_reference_reaches_both_replicas():
    # 1 mV on the reference nfet takes 0.5 uA from the pfet diode, so its gate falls 0.5 mV and
    # the feeds give 5 uA less at the top and 1 uA less at the bottom, and the sink takes 0.25 uA less
    feeds = feeds_of()
    expected = -5e-6 / 4e-3 - (-1e-6 + 0.25e-6) / 4e-3
    assert feeds.span_shift(only(feeds, "reference", 1e-3), 1e12) == pytest.approx(expected)


def test_a_pfet_feed_gives_more_current_for_a_higher_threshold():
    feeds = feeds_of()
    assert feeds.span_shift(only(feeds, "high", 1e-3), 1e12) == pytest.approx(10e-6 / 4e-3)


def test_pfet_sigma_scales_with_area_alone():
    assert pfet_threshold_sigma(5.856e-3, 10.0, 0.5) == pytest.approx(5.856e-3 / math.sqrt(5.0))


# operating points

def log_of(settings, value="1.0e-3"):
    lines = ["passives", "v(xvga.xdac.low) = 1.2"]
    for range_hi, code in settings:
        lines.append(f"setting {'hi' if range_hi else 'lo'} {code:02d}")
        lines.append(f"@m.xvga.xcore.x1.msky130_fd_pr__nfet_01v8[gm] = {value}")
    return "\n".join(lines)


ALL_SETTINGS = [(range_hi, code) for range_hi in (0, 1) for code in range(CODES)]


def test_operating_points_parse():
    blocks = operating_point.parse_prints(log_of(ALL_SETTINGS))
    assert blocks[1, 15]["@m.xvga.xcore.x1.msky130_fd_pr__nfet_01v8[gm]"] == pytest.approx(1e-3)
    assert blocks["passives"]["v(xvga.xdac.low)"] == pytest.approx(1.2)


def test_missing_setting_fails():
    with pytest.raises(FigureError):
        operating_point.parse_prints(log_of(ALL_SETTINGS[:-1]))


def test_garbled_value_fails():
    with pytest.raises(FigureError):
        operating_point.parse_prints(log_of(ALL_SETTINGS, value="1.0e-3.5"))


def test_missing_value_fails():
    blocks = operating_point.parse_prints(log_of(ALL_SETTINGS))
    with pytest.raises(FigureError):
        operating_point.value(blocks[0, 0], "@m.xvga.xcore.x1.msky130_fd_pr__nfet_01v8[gds]")


def test_unknown_subcircuit_fails():
    with pytest.raises(netlist.NetlistError):
        netlist.flatten(netlist.read_subcircuits(".subckt vga a\nX1 a b mystery\n.ends\n"), "vga")


def test_bench_without_signoff_fails():
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF")}
    result = subprocess.run([sys.executable, str(ROOT / "model" / "bench.py")], capture_output=True, text=True,
                            env=environment)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER" in result.stderr


def test_junctions_follow_the_node_not_the_netlist_order():
    # the same finger written both ways round: its drain junction must land on node X either way
    forward = netlist.Device("xcore.x1", "sky130_fd_pr__nfet_01v8", ("xcore.xap", "g", "xcore.tail_a", "vss"), {})
    reverse = netlist.Device("xcore.x2", "sky130_fd_pr__nfet_01v8", ("xcore.tail_a", "g", "xcore.xap", "vss"), {})
    block = {}
    for device, capbd, capbs in ((forward, 1e-15, 3e-15), (reverse, 3e-15, 1e-15)):
        path = netlist.mosfet_path(device)
        for name in RECORD_NAMES[:12]:
            block[f"@{path}[{name}]"] = 0.0
        block[f"@{path}[capbd]"], block[f"@{path}[capbs]"] = capbd, capbs
    record = summed_record(block, [forward, reverse], "xcore.xap")
    assert record["cj_drain"] == pytest.approx(2e-15)
    assert record["cj_source"] == pytest.approx(6e-15)


def test_header_without_global_models_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".include /kit/models_fet.spice\n")
    with pytest.raises(FigureError):
        bench.global_models(header)
    header.write_text(".include /kit/combined/continuous/models_global.spice\n")
    assert bench.global_models(header).endswith("models_global.spice")


NOISE_LOG = """\
device 0
onoise_spectrum = 2.0e-11
device 1
onoise_spectrum = 1.0e-12
"""


def test_drain_noise_parses_as_power_density():
    assert operating_point.parse_noise(NOISE_LOG, 2) == pytest.approx([4.0e-22, 1.0e-24])


def test_missing_or_garbled_drain_noise_fails():
    with pytest.raises(FigureError):
        operating_point.parse_noise(NOISE_LOG, 3)
    with pytest.raises(FigureError):
        operating_point.parse_noise(NOISE_LOG.replace("1.0e-12", "nan"), 2)


@pytest.mark.parametrize("vgs, vds, vbs, expected", [(0.9, 1.2, -0.4, (0.9, 1.2, -0.4)),
                                                     (-0.3, -1.2, -1.6, (0.9, 1.2, -0.4))])
def test_bias_is_taken_against_the_lower_node(vgs, vds, vbs, expected):
    # the same device written with drain and source swapped
    path = "m.x1"
    block = {f"@{path}[vgs]": vgs, f"@{path}[vds]": vds, f"@{path}[vbs]": vbs}
    assert operating_point.physical_bias(block, path) == pytest.approx(expected)


def wires_of(*capacitors):
    roles = Roles.__new__(Roles)
    roles.gates = {}
    roles.elements = [netlist.Element(f"c{number}", "c", nets, value)
                      for number, (nets, value) in enumerate(capacitors)]
    return roles.wire_capacitance()


def test_straight_coupling_is_a_bridge():
    wires = wires_of((("xcore.xap", "outp"), 6e-15))
    assert wires["p"]["bridge"]["a"] == pytest.approx(6e-15)
    assert wires["p"]["x"]["a"] == 0 and wires["p"]["out"] == 0
    assert wires["n"]["bridge"]["a"] == 0


@pytest.mark.parametrize("nets", [("xcore.xbp", "outn"), ("outn", "xcore.xbp")])
def test_neutraliser_is_a_negative_bridge(nets):
    # xp to outn carries C (vxp + voutp) in the odd mode: 2C to ground at both ends less a bridge C
    wires = wires_of((nets, 5e-15))
    assert wires["p"]["bridge"]["b"] == pytest.approx(-5e-15)
    assert wires["p"]["x"]["b"] == pytest.approx(10e-15)
    assert wires["p"]["out"] == pytest.approx(10e-15)
    assert wires["n"]["bridge"]["b"] == 0 and wires["n"]["out"] == 0


def test_equal_neutraliser_cancels_the_bridge():
    wires = wires_of((("xcore.xdp", "outp"), 6e-15), (("xcore.xdp", "outn"), 6e-15))
    assert wires["p"]["bridge"]["d"] == pytest.approx(0.0, abs=1e-30)
