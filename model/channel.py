"""Equivalent transimpedance of the channel from its small-signal parameters."""

from collections import namedtuple

from model.figures import BOLTZMANN

SLICES = ("a", "b", "d")
SIDES = ("p", "n")

# Common-gate device with gate and bulk at signal ground, as two-port admittances
# i_drain = y_dd v_drain + y_ds v_source and i_source = y_sd v_drain + y_ss v_source
CommonGate = namedtuple("CommonGate", "y_dd y_ds y_sd y_ss")


def common_gate(op, omega, bridge=0.0):
    """Two-port of a cascode device; bridge is wire capacitance between its drain and source."""
    gds = op["gds"]
    g_source = op["gm"] + op["gmbs"] + gds
    c_drain = op["cdd"] + op["cgdo"] + op["cj_drain"] + bridge
    c_source = op["css"] + op["cgso"] + op["cj_source"] + bridge
    return CommonGate(
        y_dd=gds + 1j * omega * c_drain,
        y_ds=-g_source + 1j * omega * (op["cds"] - bridge),
        y_sd=-gds + 1j * omega * (op["csd"] - bridge),
        y_ss=g_source + 1j * omega * c_source,
    )


def pair_admittances(op, omega):
    """Forward transadmittance into node X and the drain admittance of one input device."""
    forward = op["gm"] + 1j * omega * (op["cdg"] - op["cgdo"])
    drain = op["gds"] + 1j * omega * (op["cdd"] + op["cgdo"] + op["cj_drain"])
    return forward, drain


# We follow the half circuit of *Reduction of Phase and Gain Control Dependencies Within a
# 20 GHz Beamforming Receiver IC* (Section III.A to III.C), with three slices on one output.

class Slice:
    """One slice on one side: pair, load and dump devices, and the wire capacitance at X."""

    def __init__(self, pair, load, dump, c_x=0.0, c_bridge=0.0):
        self.pair, self.load, self.dump = pair, load, dump
        self.c_x, self.c_bridge = c_x, c_bridge

    def admittances(self, omega):
        forward, pair_drain = pair_admittances(self.pair, omega)
        load = common_gate(self.load, omega, self.c_bridge)
        dump = common_gate(self.dump, omega)

        # node X with the output shorted, Y_SC of equation 8
        y_x = pair_drain + load.y_ss + dump.y_ss + 1j * omega * self.c_x

        # share of the pair's current reaching the output, (G2 + jwCds2) / Y_SC of equation 2
        share = -load.y_ds / y_x

        # admittance into the load device's drain, equation 11
        y_out = load.y_dd - load.y_ds * load.y_sd / y_x
        return forward, share, y_out, y_x


def inductor_admittance(inductance, resistance, omega):
    return 1.0 / (resistance + 1j * omega * inductance)


def series(y_first, y_second):
    return y_first * y_second / (y_first + y_second)


def coupled_gate(network, omega):
    """Coupling capacitor and gate-to-ground admittance of an AC-coupled gate (c_couple, r_bias, c_gate)."""
    return 1j * omega * network["c_couple"], 1 / network["r_bias"] + 1j * omega * network["c_gate"]


class Side:
    """Half circuit of one output: the input network, three slices and the output load."""

    def __init__(self, slices, inputs, load):
        self.slices = slices      # {slice: Slice}
        self.inputs = inputs      # {slice: {'c_couple', 'r_bias', 'c_gate'}} for the driven pairs
        self.load = load          # {'inductance', 'r_series', 'c_tank', 'r_deq', 'c_wire', 'mixer'}

    def load_admittance(self, omega):
        load = self.load
        y_mixer = series(*coupled_gate(load["mixer"], omega))
        return (inductor_admittance(load["inductance"], load["r_series"], omega)
                + 1j * omega * (load["c_tank"] + load["c_wire"])
                + 1 / load["r_deq"] + y_mixer)

    def gate_transfer(self, name, omega, y_source=None):
        """Gate voltage of a driven pair per volt at the pin, or per volt of source emf.

        With y_source given, the pin is fed through that admittance and loaded by every pair's
        coupling branch, so the result is per volt of the source's open-circuit voltage.
        """
        branches = {slice_name: coupled_gate(network, omega) for slice_name, network in self.inputs.items()}
        y_couple, y_gate = branches[name]
        divider = y_couple / (y_couple + y_gate)
        if y_source is None:
            return divider
        y_pin = sum(series(c, g) for c, g in branches.values())
        return divider * y_source / (y_source + y_pin)

    def output_impedance(self, omega):
        y_total = self.load_admittance(omega)
        for part in self.slices.values():
            y_total = y_total + part.admittances(omega)[2]
        return 1.0 / y_total

    def transimpedance(self, omega):
        """Equivalent transimpedance of each slice, v_out per amp drawn by its pair, equation 2."""
        z_out = self.output_impedance(omega)
        return {name: part.admittances(omega)[1] * z_out for name, part in self.slices.items()}

    def response(self, omega, y_source=None):
        """Output voltage per volt at the input pin (or of source emf), for this half."""
        z_eq = self.transimpedance(omega)
        total = 0.0
        for name in self.inputs:
            forward = pair_admittances(self.slices[name].pair, omega)[0]
            total = total - forward * self.gate_transfer(name, omega, y_source) * z_eq[name]
        return total


def differential_response(sides, omega, y_source=None):
    """vout_diff / vin_diff, with the inverting half (n) driven by minus the input."""
    return 0.5 * (sides["p"].response(omega, y_source) + sides["n"].response(omega, y_source))


def output_noise(side, omega, temp_k, y_source):
    """Output noise density of one half, V^2/Hz, from the devices' and resistors' noise currents.

    Each device record carries its drain noise current density, A^2/Hz, as drain_noise.
    """
    k_t4 = 4 * BOLTZMANN * temp_k
    z_out = side.output_impedance(omega)
    total = 0.0

    for name, part in side.slices.items():
        share = part.admittances(omega)[1]

        # pair and dump device currents enter node X and reach the output by the share,
        # the load device's current leaves the output and comes back by the share
        total += part.pair["drain_noise"] * abs(share * z_out) ** 2
        total += part.dump["drain_noise"] * abs(share * z_out) ** 2
        total += part.load["drain_noise"] * abs((1 - share) * z_out) ** 2

    # gate bias resistors of the driven pairs, seen through each gate's own node
    for name, network in side.inputs.items():
        y_couple, y_gate = coupled_gate(network, omega)
        y_rest = y_source + sum(series(*coupled_gate(other, omega))
                                for other_name, other in side.inputs.items() if other_name != name)
        gate_impedance = 1 / (y_gate + series(y_couple, y_rest))
        forward = pair_admittances(side.slices[name].pair, omega)[0]
        share = side.slices[name].admittances(omega)[1]
        total += k_t4 / network["r_bias"] * abs(gate_impedance * forward * share * z_out) ** 2

    # tank: the inductor's series loss, the de-Q half and the mixer's gate bias
    load = side.load
    y_inductor = inductor_admittance(load["inductance"], load["r_series"], omega)
    total += k_t4 * load["r_series"] * abs(y_inductor * z_out) ** 2
    total += k_t4 / load["r_deq"] * abs(z_out) ** 2
    mixer = load["mixer"]
    y_couple, y_gate = coupled_gate(mixer, omega)
    total += k_t4 / mixer["r_bias"] * abs(y_couple / (y_couple + y_gate) * z_out) ** 2
    return total

