"""Output noise of the noise bench split by device and by group of devices."""

from collections import namedtuple
from pathlib import Path

import numpy as np

from model import netlist
from model.figures import CENTRE_HZ, FigureError, frequency_index, read_text

CHANNEL = "xvga"
MIXER = "xmixer"

GROUPS = ("input_pairs", "pair_d", "tails", "quad_load", "quad_dump", "deq_resistor", "inductor_loss",
          "gate_bias", "core_other", "bias", "dac", "mixer_load", "pins")

# Device densities must add up to onoise to this fraction of its power
SUM_TOLERANCE = 1e-3

Contribution = namedtuple("Contribution", "name group power")


# ngspice ascii raw file

def read_raw(path):
    """Names and values (points by variables) of an ascii raw file of one real plot."""
    path = Path(path)
    text = read_text(path)
    head, marker, body = text.partition("Values:")
    if not marker:
        raise FigureError(f"{path}: no Values section")

    lines = head.splitlines()
    fields = dict(line.split(":", 1) for line in lines if ":" in line and not line.startswith("\t"))
    try:
        count = int(fields["No. Variables"])
        points = int(fields["No. Points"])
    except (KeyError, ValueError):
        raise FigureError(f"{path}: no readable variable or point count") from None
    if fields.get("Flags", "").strip() != "real":
        raise FigureError(f"{path}: not a real plot")

    start = lines.index("Variables:") + 1 if "Variables:" in lines else None
    if start is None:
        raise FigureError(f"{path}: no Variables section")
    names = []
    for line in lines[start:start + count]:
        columns = line.split()
        if len(columns) != 3 or columns[0] != str(len(names)):
            raise FigureError(f"{path}: variable line {line!r} is out of order or garbled")
        names.append(columns[1])
    if len(names) != count or len(set(names)) != count:
        raise FigureError(f"{path}: {len(names)} distinct variables where {count} are declared")

    tokens = body.split()
    if len(tokens) != points * (count + 1):
        raise FigureError(f"{path}: {len(tokens)} values where {points} points of {count} variables need "
                          f"{points * (count + 1)}")
    try:
        table = np.array(tokens, dtype=float).reshape(points, count + 1)
    except ValueError:
        raise FigureError(f"{path}: unparsable value") from None
    if np.any(table[:, 0] != np.arange(points)):
        raise FigureError(f"{path}: points are out of order")
    values = table[:, 1:]
    if not np.all(np.isfinite(values)):
        raise FigureError(f"{path}: NaN or infinite value")
    return names, values


def device_densities(names, values, frequency=CENTRE_HZ):
    """onoise and {device: density} at one frequency, in V/sqrt(Hz).

    ngspice writes each device's total beside its generators, whose names extend the total's
    (m.x1.mn and m.x1.mn.id, r.x2.rbody and r.x2.rbody_thermal), so only names that extend no
    other onoise name are kept.
    """
    if "frequency" not in names or "onoise_spectrum" not in names:
        raise FigureError("no frequency or onoise_spectrum vector")
    row = values[:, names.index("frequency")]
    point = frequency_index(row, frequency)
    onoise = float(values[point, names.index("onoise_spectrum")])

    found = {}
    for index, name in enumerate(names):
        if name == "onoise_spectrum" or not name.startswith("onoise") or len(name) < 8:
            continue
        found[name[7:]] = float(values[point, index])
    totals = {}
    for name, density in found.items():
        parents = [name[:cut] for cut in range(1, len(name)) if name[cut] in "._"]
        if not any(parent in found for parent in parents):
            totals[name] = density
    if not totals:
        raise FigureError("no device contributions; the noise analysis needs its points-per-summary argument")
    if any(density < 0 for density in totals.values()):
        raise FigureError("negative device density")
    return onoise, totals


# devices and their groups

def instance_path(name):
    """The netlist path of an ngspice device name: m.xvga.xcore.x3.mnfet gives xvga.xcore.x3.mnfet."""
    parts = name.split(".")
    return ".".join(parts[1:]) if len(parts) > 1 else name


def core_group(device):
    """Group of a kit device inside the core, from the nets that it joins."""
    if device.model in netlist.MOSFETS:
        drain, gate, source = device.nets[:3]
        channel = {drain, source}
        if drain == source:
            return "core_other"
        if gate == "vtail":
            return "tails"
        if channel & {"xcore.tail_a", "xcore.tail_b"}:
            return "input_pairs"
        if "xcore.tail_d" in channel:
            return "pair_d"
        if channel & {"outp", "outn"}:
            return "quad_load"
        if "vdd" in channel:
            return "quad_dump"
        return "core_other"
    if device.model.startswith("sky130_fd_pr__res_high_po"):
        ends = set(device.nets[:2])
        if ends & {"outp", "outn"}:
            return "deq_resistor"
        if "vcm_in" in ends:
            return "gate_bias"
    return "core_other"


def channel_groups(devices, elements):
    """{path under the channel's instance: group} of every device and element of the vga cell."""
    groups = {}
    for device in devices:
        block = device.path.split(".")[0]
        if block == "xcore":
            group = core_group(device)
        elif block in ("xbias", "xdac"):
            group = block[1:]
        else:
            group = None
        groups[f"{CHANNEL}.{device.path}"] = group
    for element in elements:
        if element.kind == "r" and element.path.split(".")[0] in ("xlp", "xln"):
            groups[f"{CHANNEL}.{element.path}"] = "inductor_loss"
    return groups


def group_of(name, groups):
    path = instance_path(name)
    if path.startswith(f"{MIXER}."):
        return "mixer_load"
    if not path.startswith(f"{CHANNEL}."):
        return "pins"
    parts = path.split(".")
    for cut in range(len(parts), 1, -1):
        group = groups.get(".".join(parts[:cut]))
        if group:
            return group
    raise FigureError(f"{name}: no device of the channel's netlist matches it")


def split(onoise, densities, groups):
    """Contributions ranked from the largest, with their share of the output noise power."""
    total = onoise ** 2
    if total <= 0:
        raise FigureError("onoise is zero")
    powers = {name: density ** 2 for name, density in densities.items()}
    if abs(sum(powers.values()) - total) > SUM_TOLERANCE * total:
        raise FigureError(f"device contributions add up to {sum(powers.values()) / total:.4f} of onoise")
    ranked = [Contribution(name, group_of(name, groups), power / total) for name, power in powers.items()]
    return sorted(ranked, key=lambda item: (-item.power, item.name))


def group_shares(contributions):
    """{group: share of the output noise power}, every group listed."""
    shares = dict.fromkeys(GROUPS, 0.0)
    for item in contributions:
        shares[item.group] += item.power
    return shares


def channel_netlist(folder):
    """The vga cell as the run simulated it, from the run's deck and its cell netlist."""
    folder = Path(folder)
    paths = [folder / "cells.spice", folder / "run.sp"]
    for path in paths:
        if not path.is_file():
            raise FigureError(f"{path}: missing")
    try:
        return netlist.read_cell("vga", *paths)
    except netlist.NetlistError as error:
        raise FigureError(f"netlist of the run: {error}") from None


def write_table(path, shares, contributions, devices=12):
    lines = ["# group share_pct"]
    for group, share in sorted(shares.items(), key=lambda item: (-item[1], item[0])):
        lines.append(f"{group} {100 * share:.3f}")
    lines.append("# device group share_pct")
    for item in contributions[:devices]:
        lines.append(f"{instance_path(item.name)} {item.group} {100 * item.power:.3f}")
    Path(path).write_text("\n".join(lines) + "\n")
