"""Small-signal parameters of each half circuit, gathered from the netlist and the operating points."""

from model import netlist
from model.channel import SIDES, SLICES, Side, Slice
from model.figures import FigureError
from model.operating_point import value

SUMMED = ("gm", "gmbs", "gds", "cgg", "cdd", "cdg", "cds", "css", "csd", "csg", "cgso", "cgdo")


def x_net(slice_name, side):
    return f"xcore.x{slice_name}{side}"


def out_net(side):
    return f"out{side}"


def tail_net(slice_name):
    return f"xcore.tail_{slice_name}"


class Roles:
    """Which kit device plays which part, found by the nets that it joins."""

    def __init__(self, devices, elements, mixer_devices):
        self.devices, self.elements = devices, elements
        mosfets = [device for device in devices if device.model in netlist.MOSFETS]

        def joining(first, second):
            found = [device for device in mosfets
                     if {device.nets[0], device.nets[2]} == {first, second}]
            if not found:
                raise FigureError(f"no transistor joins {first} and {second}")
            return found

        self.mosfets = {}
        for slice_name in SLICES:
            for side in SIDES:
                x = x_net(slice_name, side)
                self.mosfets[slice_name, side, "pair"] = (joining(x, tail_net(slice_name)), x)
                self.mosfets[slice_name, side, "load"] = (joining(out_net(side), x), out_net(side))
                self.mosfets[slice_name, side, "dump"] = (joining("vdd", x), "vdd")

        # gates of the driven pairs, found from the input pins' coupling capacitors
        self.gates = {}
        for slice_name in SLICES:
            for side in SIDES:
                gate_nets = {device.nets[1] for device in self.mosfets[slice_name, side, "pair"][0]}
                if len(gate_nets) != 1:
                    raise FigureError(f"pair {slice_name}{side} has gates on {sorted(gate_nets)}")
                gate = gate_nets.pop()
                if self.coupling(gate, f"in{side}") is not None:
                    self.gates[slice_name, side] = gate
        if not self.gates:
            raise FigureError("no pair gate is coupled to the input pins")

        self.mixer_devices = mixer_devices

    def coupling(self, gate, pin):
        found = [device for device in self.devices
                 if device.model == netlist.MIM and set(device.nets) == {gate, pin}]
        return found[0] if found else None

    def resistor_on(self, net):
        found = [device for device in self.devices
                 if device.model.startswith("sky130_fd_pr__res_high_po") and net in device.nets[:2]]
        if not found:
            raise FigureError(f"no poly resistor on {net}")
        return found

    def tank_capacitor(self, side):
        found = [device for device in self.devices
                 if device.model == netlist.MIM and out_net(side) in device.nets and "vss" in device.nets]
        if len(found) != 1:
            raise FigureError(f"{len(found)} tank capacitors on {out_net(side)}")
        return found[0]

    def inductor(self, side):
        resistors = [element for element in self.elements
                     if element.kind == "r" and out_net(side) in element.nets]
        for resistor in resistors:
            inner = [net for net in resistor.nets if net != out_net(side)][0]
            coils = [element for element in self.elements if element.kind == "l" and inner in element.nets]
            if len(coils) == 1:
                return coils[0], resistor
        raise FigureError(f"no inductor model on {out_net(side)}")

    def node_kind(self, net):
        if net in (out_net("p"), out_net("n")):
            return ("out", net[-1])
        if net in ("inp", "inn"):
            return ("pin", net[-1])
        for slice_name in SLICES:
            for side in SIDES:
                if net == x_net(slice_name, side):
                    return ("x", slice_name, side)
        for (slice_name, side), gate in self.gates.items():
            if net == gate:
                return ("gate", slice_name, side)
        return None

    def wire_capacitance(self):
        """Wire capacitors folded into each half: to signal ground, across each load device, and
        in parallel with each coupling capacitor."""
        wires = {side: {"out": 0.0, "x": dict.fromkeys(SLICES, 0.0), "bridge": dict.fromkeys(SLICES, 0.0),
                        "gate": {}, "couple": {}} for side in SIDES}
        for (slice_name, side) in self.gates:
            wires[side]["gate"][slice_name] = 0.0
            wires[side]["couple"][slice_name] = 0.0

        def to_ground(kind, capacitance):
            side = kind[-1]
            if kind[0] == "out":
                wires[side]["out"] += capacitance
            elif kind[0] == "x":
                wires[side]["x"][kind[1]] += capacitance
            elif kind[0] == "gate":
                wires[side]["gate"][kind[1]] += capacitance

        for element in self.elements:
            if element.kind != "c":
                continue
            if element.value is None:
                raise FigureError(f"{element.path}: capacitance is not a plain number")
            first, second = (self.node_kind(net) for net in element.nets)
            if first is None and second is None:
                continue
            if first is None or second is None:
                to_ground(first or second, element.value)
                continue

            # A node's mirror on the other side moves the other way, so a capacitor between them
            # counts twice to signal ground. One between a pin and a gate adds to the coupling.
            if first[0] == second[0] and first[1:-1] == second[1:-1] and first[-1] != second[-1]:
                to_ground(first, 2 * element.value)
                to_ground(second, 2 * element.value)
            elif {first[0], second[0]} == {"out", "x"} and first[-1] == second[-1]:
                x_kind = first if first[0] == "x" else second
                wires[x_kind[-1]]["bridge"][x_kind[1]] += element.value
            elif {first[0], second[0]} == {"out", "x"}:
                # A neutraliser from X to the other output: in the differential half circuit it is
                # twice its value to ground at both ends and a negative bridge. Its mirror on the
                # other side does the same for the other half.
                x_kind = first if first[0] == "x" else second
                side = x_kind[-1]
                wires[side]["bridge"][x_kind[1]] -= element.value
                wires[side]["x"][x_kind[1]] += 2 * element.value
                wires[side]["out"] += 2 * element.value
            elif {first[0], second[0]} == {"pin", "gate"} and first[-1] == second[-1]:
                gate_kind = first if first[0] == "gate" else second
                wires[gate_kind[-1]]["couple"][gate_kind[1]] += element.value
            else:
                for kind in (first, second):
                    if kind[0] != "pin":
                        to_ground(kind, element.value)
        return wires


def summed_record(block, devices, drain_net, instance="xvga"):
    """Small-signal values of parallel devices (fingers), summed, with junctions by node."""
    record = dict.fromkeys(SUMMED, 0.0)
    record["cj_drain"] = record["cj_source"] = 0.0
    for device in devices:
        path = netlist.mosfet_path(device, instance)
        for name in SUMMED:
            record[name] += value(block, f"@{path}[{name}]")
        capbd, capbs = value(block, f"@{path}[capbd]"), value(block, f"@{path}[capbs]")
        if device.nets[0] == drain_net:
            record["cj_drain"] += capbd
            record["cj_source"] += capbs
        else:
            record["cj_drain"] += capbs
            record["cj_source"] += capbd
    return record


def resistance(block, device, instance="xvga"):
    return sum(value(block, f"@{path}[resistance]") for path in netlist.resistor_paths(device, instance))


def capacitance(block, device, instance="xvga"):
    return value(block, f"@{netlist.mim_path(device, instance)}[capacitance]")


def mixer_side(roles, passives, side):
    pin = f"in{side}"
    devices = roles.mixer_devices
    couple = [device for device in devices if device.model == netlist.MIM and pin in device.nets]
    if len(couple) != 1:
        raise FigureError(f"mixer load: {len(couple)} coupling capacitors on {pin}")
    gate = [net for net in couple[0].nets if net != pin][0]
    bias = [device for device in devices
            if device.model.startswith("sky130_fd_pr__res_high_po") and gate in device.nets[:2]]
    transistors = [device for device in devices if device.model in netlist.MOSFETS and device.nets[1] == gate]
    if len(bias) != 1 or len(transistors) != 1:
        raise FigureError(f"mixer load: gate {gate} has {len(bias)} bias resistors and {len(transistors)} devices")
    record = summed_record(passives, transistors, transistors[0].nets[0], "xmixer")
    return {
        "c_couple": capacitance(passives, couple[0], "xmixer"),
        "r_bias": resistance(passives, bias[0], "xmixer"),
        "c_gate": record["cgg"] + record["cgso"] + record["cgdo"],
    }


def half_circuits(roles, blocks, setting):
    """Side p and side n of one setting, as channel.Side objects."""
    passives, block = blocks["passives"], blocks[setting]
    wires = roles.wire_capacitance()
    sides = {}
    for side in SIDES:
        slices = {}
        for slice_name in SLICES:
            records = {}
            for role in ("pair", "load", "dump"):
                devices, drain = roles.mosfets[slice_name, side, role]
                records[role] = summed_record(block, devices, drain)
            slices[slice_name] = Slice(records["pair"], records["load"], records["dump"],
                                       c_x=wires[side]["x"][slice_name],
                                       c_bridge=wires[side]["bridge"][slice_name])

        inputs = {}
        for (slice_name, gate_side), gate in roles.gates.items():
            if gate_side != side:
                continue
            pair = slices[slice_name].pair
            resistors = roles.resistor_on(gate)
            inputs[slice_name] = {
                "c_couple": capacitance(passives, roles.coupling(gate, f"in{side}")) + wires[side]["couple"][slice_name],
                "r_bias": 1 / sum(1 / resistance(passives, resistor) for resistor in resistors),
                "c_gate": pair["cgg"] + pair["cgso"] + pair["cgdo"] + wires[side]["gate"][slice_name],
            }

        de_q = roles.resistor_on(out_net(side))
        coil, series_resistor = roles.inductor(side)
        load = {
            "inductance": coil.value,
            "r_series": series_resistor.value,
            "c_tank": capacitance(passives, roles.tank_capacitor(side)),
            "r_deq": 1 / sum(1 / resistance(passives, resistor) for resistor in de_q),
            "c_wire": wires[side]["out"],
            "mixer": mixer_side(roles, passives, side),
        }
        sides[side] = Side(slices, inputs, load)
    return sides


def quad_gate_difference(block, slice_name):
    """Load gate less dump gate of one quad, the variable that the code steers."""
    return value(block, f"v(xvga.{slice_name}_load)") - value(block, f"v(xvga.{slice_name}_dump)")


