"""Step error and phase variation over mismatch seeds, from the kit's matching constants."""

import re
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from model import netlist
from model.channel import SIDES, SLICES, Side, Slice, differential_response
from model.figures import CODES, FigureError
from model.operating_point import value
from model.parameters import half_circuits, quad_gate_difference, summed_record

MATCHING = {
    "vth": "sw_mm_vth0_sky130_fd_pr__nfet_01v8",
    "pfet_vth": "sw_mm_vth0_sky130_fd_pr__pfet_01v8",
    "sheet": "sw_mm_sky130_fd_pr__res_high_po",
}


def matching_constants(global_models):
    """Threshold (V um) and sheet (um) matching constants, read from the kit's global models file."""
    text = Path(global_models).read_text()
    constants = {}
    for key, name in MATCHING.items():
        match = re.search(rf"{name}\s*=\s*([-+0-9.eE]+)", text)
        if not match:
            raise FigureError(f"{global_models}: no {name}")
        constants[key] = float(match.group(1))
    return constants


def threshold_sigma(constant, width, length):
    """Threshold sigma of one nfet_01v8 instance, with the kit's geometry scaling of delvto."""
    scale = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return constant * scale / np.sqrt(width * length)


def pfet_threshold_sigma(constant, width, length):
    """Threshold sigma of one pfet_01v8 instance. The kit's pfet adds its draw after the geometry
    factors (delvto in models_fet.spice), so it scales with the area alone."""
    return constant / np.sqrt(width * length)


def device_size(device):
    return netlist.device_width(device), netlist.spice_number(device.params["l"])


def device_sigma(constants, device):
    if device.model == "sky130_fd_pr__pfet_01v8":
        return pfet_threshold_sigma(constants["pfet_vth"], *device_size(device))
    return threshold_sigma(constants["vth"], *device_size(device))


def replica_fingers(devices, end, instance="xdac"):
    """The diode-connected nfets at one end of the DAC's string, one entry for each instance.

    A replica drawn as several instances shifts its gate by the mean of their thresholds, as the
    quad's fingers do.
    """
    net = f"{instance}.{end}"
    found = [device for device in devices if device.model == "sky130_fd_pr__nfet_01v8"
             and device.nets[0] == net and device.nets[1] == net]
    if not found:
        raise FigureError(f"no DAC replica at {net}")
    return found


def feed_devices(devices, dac="xdac", bias="xbias"):
    """The devices whose currents reach the replicas, by the nets that they join.

    reference: the bias block's copies of the tail reference under the cascodes into vfeed
    diode: the bias block's pfet diode on vfeed
    high, low, sink_feed: the DAC's pfets on vfeed into the top, the bottom and the sink diode
    sink_diode, sink: the nfet mirror that takes the string current back out of the bottom
    """
    def channel(device):
        return {device.nets[0], device.nets[2]}

    mosfets = [device for device in devices if device.model in netlist.MOSFETS]
    cascode_sources = {net for device in mosfets if device.path.startswith(f"{bias}.") and device.nets[1] == "vcm_in"
                       and "vfeed" in channel(device) for net in channel(device) - {"vfeed"}}
    rules = {
        "reference": lambda d: d.nets[1] == "vtail" and channel(d) & cascode_sources,
        "diode": lambda d: d.path.startswith(f"{bias}.") and d.nets[1] == "vfeed" and "vfeed" in channel(d),
        "high": lambda d: d.nets[1] == "vfeed" and f"{dac}.high" in channel(d),
        "low": lambda d: d.nets[1] == "vfeed" and f"{dac}.low" in channel(d),
        "sink_feed": lambda d: d.nets[1] == "vfeed" and f"{dac}.sink" in channel(d),
        "sink_diode": lambda d: d.nets[1] == f"{dac}.sink" and f"{dac}.sink" in channel(d),
        "sink": lambda d: d.nets[1] == f"{dac}.sink" and f"{dac}.low" in channel(d),
    }
    found = {}
    for role, rule in rules.items():
        found[role] = [device for device in mosfets if rule(device)]
        if not found[role]:
            raise FigureError(f"no {role} device in the replica feeds")
    return found


def span_devices(devices):
    """Every MOSFET whose threshold moves the span, by role."""
    groups = feed_devices(devices)
    groups["high_replica"] = replica_fingers(devices, "high")
    groups["low_replica"] = replica_fingers(devices, "low")
    return groups


class Feeds:
    """Replica currents and the span from the thresholds of the replicas and of their feed chain.

    A device of conductance gm whose threshold moves by d carries gm d less current (an nfet) or
    more (a pfet, whose kit threshold is negative) at the same terminal voltages. A diode of such
    devices then moves its gate by (current change + sum of gm d) / sum of (gm + gds), with the
    signs of its type, and each mirror output follows its diode's gate. The tail reference itself
    is left out, because it moves the tails and the feeds together.
    """

    def __init__(self, devices, passives, constants):
        self.groups = span_devices(devices)
        self.sigma = {role: np.array([device_sigma(constants, device) for device in group])
                      for role, group in self.groups.items()}
        self.gm, self.gds = {}, {}
        for role, group in self.groups.items():
            paths = [netlist.mosfet_path(device) for device in group]
            self.gm[role] = np.array([value(passives, f"@{path}[gm]") for path in paths])
            self.gds[role] = np.array([value(passives, f"@{path}[gds]") for path in paths])

    def draw(self, rng):
        return {role: rng.normal(0.0, sigma) for role, sigma in self.sigma.items()}

    def diode_gate(self, role, current, draws, sign):
        """Gate move of a diode that takes `current` more; sign is +1 for an nfet, -1 for a pfet."""
        return (current + sign * np.sum(self.gm[role] * draws[role])) / np.sum(self.gm[role] + self.gds[role])

    def output(self, role, gate, draws, sign):
        return float(np.sum(self.gm[role] * (gate - sign * draws[role])))

    def span_shift(self, draws, string_ohm):
        """Change of the span that one seed's draws give."""
        reference = self.output("reference", 0.0, draws, +1)
        gate = self.diode_gate("diode", reference, draws, -1)
        high = self.output("high", gate, draws, -1)
        low = self.output("low", gate, draws, -1)
        sink_gate = self.diode_gate("sink_diode", self.output("sink_feed", gate, draws, -1), draws, +1)
        sink = self.output("sink", sink_gate, draws, +1)

        # both replica diodes sit on vx_rep, and the string carries span / string_ohm between them
        conductance_high = np.sum(self.gm["high_replica"] + self.gds["high_replica"])
        conductance_low = np.sum(self.gm["low_replica"] + self.gds["low_replica"])
        open_string = (self.diode_gate("high_replica", high, draws, +1)
                       - self.diode_gate("low_replica", low - sink, draws, +1))
        return open_string / (1 + 1 / (string_ohm * conductance_high) + 1 / (string_ohm * conductance_low))


class String:
    """The DAC's resistor string as an ordered chain of segments from low to high."""

    def __init__(self, devices, instance="xdac"):
        nodes = {f"{instance}.low", f"{instance}.high"}
        nodes |= {f"{instance}.{kind}{code}" for kind in ("load", "dump") for code in range(CODES)}
        resistors = [device for device in devices if device.model.startswith("sky130_fd_pr__res_high_po")
                     and set(device.nets[:2]) <= nodes]
        by_pair = {}
        for device in resistors:
            by_pair.setdefault(frozenset(device.nets[:2]), []).append(device)

        self.nodes, self.segments = [f"{instance}.low"], []
        while self.nodes[-1] != f"{instance}.high":
            onward = [pair for pair in by_pair if self.nodes[-1] in pair
                      and not (set(pair) - {self.nodes[-1]}) & set(self.nodes)]
            if len(onward) != 1:
                raise FigureError(f"string breaks or branches at {self.nodes[-1]}")
            pair = onward[0]
            self.nodes.append(next(iter(pair - {self.nodes[-1]})))
            self.segments.append(by_pair[pair])
        if len(self.segments) != len(by_pair):
            raise FigureError("string has resistors off its chain")

    def resistances(self, passives):
        """Head and body resistance of every resistor, segment by segment."""
        return [[[value(passives, f"@{path}[resistance]") for path in netlist.resistor_paths(device)]
                 for device in group] for group in self.segments]

    def tap_ratios(self, resistances, body_errors):
        """Share of the span below each node, with each body resistor scaled by 1 + its error."""
        segments = []
        for group, errors in zip(resistances, body_errors):
            conductance = sum(1 / (head + body * (1 + error)) for (head, body), error in zip(group, errors))
            segments.append(1 / conductance)
        below = np.concatenate([[0.0], np.cumsum(segments)])
        return dict(zip(self.nodes, below / below[-1]))


class Interpolated:
    """Small-signal records of one slice and side against the quad's gate difference, per range."""

    def __init__(self, roles, blocks, slice_name, side, range_hi):
        settings = [(range_hi, code) for code in range(CODES)]
        difference = np.array([quad_gate_difference(blocks[s], slice_name) for s in settings])
        order = np.argsort(difference)
        if np.any(np.diff(difference[order]) <= 0):
            raise FigureError(f"quad {slice_name}: gate difference is not monotonic over the codes")
        self.records = {}
        for role in ("pair", "load", "dump"):
            devices, drain = roles.mosfets[slice_name, side, role]
            rows = [summed_record(blocks[s], devices, drain) for s in settings]
            names = list(rows[0])
            table = np.array([[row[name] for name in names] for row in rows])[order]
            self.records[role] = (names, PchipInterpolator(difference[order], table, axis=0, extrapolate=True))

    def at(self, difference):
        return {role: dict(zip(names, curve(difference))) for role, (names, curve) in self.records.items()}


# A seed moves the thresholds of the quad fingers, the DAC replicas and their feed chain, and the
# sheet of each string resistor. We leave out the pairs, tails and capacitors, because their
# mismatch scales every setting alike and moves neither the steps nor the phases between settings.

class Mismatch:
    """Draws seeds and gives the 32 responses of each."""

    def __init__(self, roles, blocks, devices, constants):
        self.blocks = blocks
        passives = blocks["passives"]
        self.nominal = {setting: half_circuits(roles, blocks, setting) for setting in blocks if setting != "passives"}
        self.string = String(devices)
        self.resistances = self.string.resistances(passives)
        levels = {node: value(passives, f"v(xvga.{node})") for node in self.string.nodes}
        self.low, self.high = levels["xdac.low"], levels["xdac.high"]

        # the string taps that each quad's gate lines sit on, where it follows the code
        self.taps = {}
        for setting in self.nominal:
            for slice_name in SLICES:
                taps = [self.tap_node(levels, value(blocks[setting], f"v(xvga.{slice_name}_{role})"))
                        for role in ("load", "dump")]
                if None not in taps:
                    self.taps[setting, slice_name] = taps

        self.curves = {(slice_name, side, range_hi): Interpolated(roles, blocks, slice_name, side, range_hi)
                       for slice_name in SLICES for side in SIDES for range_hi in (0, 1)
                       if all(((range_hi, code), slice_name) in self.taps for code in range(CODES))}
        if not self.curves:
            raise FigureError("no quad follows the code on the string taps")

        self.feeds = Feeds(devices, passives, constants)
        self.string_ohm = sum(1 / sum(1 / (head + body) for head, body in group) for group in self.resistances)
        self.finger_sigma = {key: np.array([threshold_sigma(constants["vth"], *device_size(device))
                                            for device in roles.mosfets[key][0]])
                             for key in roles.mosfets if key[2] in ("load", "dump")}
        self.body_sigma = [[constants["sheet"] / np.sqrt(np.prod(device_size(device))) for device in group]
                           for group in self.string.segments]

    @staticmethod
    def tap_node(levels, level, tolerance=1e-3):
        nearest = min(levels, key=lambda node: abs(levels[node] - level))
        return nearest if abs(levels[nearest] - level) < tolerance else None

    def draw(self, rng):
        return {
            "feeds": self.feeds.draw(rng),
            "body": [rng.normal(0.0, sigma) for sigma in self.body_sigma],
            "fingers": {key: float(np.mean(rng.normal(0.0, sigma))) for key, sigma in self.finger_sigma.items()},
        }

    def span(self, seed):
        return self.high - self.low + self.feeds.span_shift(seed["feeds"], self.string_ohm)

    def responses(self, seed, omega):
        """The 32 responses of one seed, indexed like figures.read_ac_folder."""
        ratios = self.string.tap_ratios(self.resistances, seed["body"])
        span = self.span(seed)
        fingers = seed["fingers"]

        h = []
        for range_hi in (0, 1):
            for code in range(CODES):
                setting = (range_hi, code)
                sides = {}
                for side in SIDES:
                    nominal = self.nominal[setting][side]
                    slices = dict(nominal.slices)
                    for slice_name in SLICES:
                        if (slice_name, side, range_hi) not in self.curves:
                            continue
                        load_tap, dump_tap = self.taps[setting, slice_name]
                        shift = fingers[slice_name, side, "load"] - fingers[slice_name, side, "dump"]
                        difference = span * (ratios[load_tap] - ratios[dump_tap]) - shift
                        records = self.curves[slice_name, side, range_hi].at(difference)
                        part = nominal.slices[slice_name]
                        slices[slice_name] = Slice(records["pair"], records["load"], records["dump"],
                                                   part.c_x, part.c_bridge)
                    sides[side] = Side(slices, nominal.inputs, nominal.load)
                h.append(differential_response(sides, omega))
        return np.array(h)
