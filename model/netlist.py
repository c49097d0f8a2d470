"""Flat view of the channel's netlist: the kit devices and wire capacitors under the vga cell."""

import re
from collections import namedtuple
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"
MOSFETS = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8")
MIM = "sky130_fd_pr__cap_mim_m3_1"

# Kit resistors written by width, as Magic extracts them, hold one plain res_high_po inside
FIXED_WIDTH_RESISTOR = re.compile(r"sky130_fd_pr__res_high_po_\d+p\d+")

Device = namedtuple("Device", "path model nets params")
Element = namedtuple("Element", "path kind nets value")

SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12,
          "f": 1e-15, "a": 1e-18}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[tgkmunpfa])?[a-z]*$", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def spice_number(text):
    match = NUMBER.match(text.strip())
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SUFFIX[match.group(2).lower()]
    return value


def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped, lower case."""
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing before it: {raw!r}")
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return [line.lower() for line in lines]


def read_subcircuits(*texts):
    """Name -> (ports, body lines) of every .subckt in the texts."""
    subcircuits, current = {}, None
    for text in texts:
        for line in logical_lines(text):
            fields = line.split()
            if fields[0] == ".subckt":
                name = fields[1]
                ports = [field for field in fields[2:] if "=" not in field]
                current = (ports, [])
                subcircuits[name] = current
            elif fields[0] == ".ends":
                current = None
            elif current is not None:
                current[1].append(line)
    return subcircuits


def split_instance(line):
    """Nets, model and parameters of an X line."""
    fields = line.replace(" = ", "=").replace("= ", "=").replace(" =", "=").split()
    positional = [field for field in fields[1:] if "=" not in field]
    params = {}
    for field in fields[1:]:
        if "=" in field:
            key, value = field.split("=", 1)
            params[key] = value
    if len(positional) < 2:
        raise NetlistError(f"instance without nets and model: {line!r}")
    return fields[0], positional[:-1], positional[-1], params


def flatten(subcircuits, top):
    """Kit devices and plain capacitors, with paths such as xvga.xcore.x12 and nets named at top level.

    A net inside a subcircuit that is not one of its ports is named by the instance path, for
    example xcore.xap, so nets keep the name of the cell where they are made.
    """
    if top not in subcircuits:
        raise NetlistError(f"no subcircuit {top}")
    devices, elements = [], []

    def walk(name, path, net_map):
        ports, body = subcircuits[name]

        def net(local):
            if local in ("0", "gnd"):
                return "0"
            return net_map.get(local, f"{path}.{local}" if path else local)

        for line in body:
            kind = line[0]
            if kind == "x":
                instance, nets, model, params = split_instance(line)
                full = f"{path}.{instance}" if path else instance
                if model.startswith(KIT_PREFIX):
                    devices.append(Device(full, model, tuple(net(n) for n in nets), params))
                elif model in subcircuits:
                    child_ports = subcircuits[model][0]
                    if len(child_ports) != len(nets):
                        raise NetlistError(f"{full}: {len(nets)} nets for {len(child_ports)} ports of {model}")
                    walk(model, full, dict(zip(child_ports, (net(n) for n in nets))))
                else:
                    raise NetlistError(f"{full}: unknown subcircuit {model}")
            elif kind in "crl":
                fields = line.split()
                if len(fields) < 4:
                    raise NetlistError(f"short element line: {line!r}")
                full = f"{path}.{fields[0]}" if path else fields[0]
                value = fields[3]
                if value.startswith("{") or "=" in value:
                    value = None
                else:
                    value = spice_number(value)
                elements.append(Element(full, kind, (net(fields[1]), net(fields[2])), value))
            elif kind in "vie":
                continue
            elif kind == ".":
                continue
            else:
                raise NetlistError(f"element {line.split()[0]} is not read by the model")

    walk(top, "", {port: port for port in subcircuits[top][0]})
    return devices, elements


def read_cell(top, *paths):
    """Devices and elements of one cell, from the files that hold it and its children."""
    texts = []
    for path in paths:
        try:
            texts.append(Path(path).read_text())
        except OSError as error:
            raise NetlistError(f"{path}: {error}") from None
    return flatten(read_subcircuits(*texts), top)


def mosfet_path(device, instance="xvga"):
    """The @ name of a MOSFET's inner model, e.g. m.xvga.xcore.x12.msky130_fd_pr__nfet_01v8."""
    if device.model not in MOSFETS:
        raise NetlistError(f"{device.path}: {device.model} is not a MOSFET")
    return f"m.{instance}.{device.path}.m{device.model}"


def mim_path(device, instance="xvga"):
    if device.model != MIM:
        raise NetlistError(f"{device.path}: {device.model} is not a MIM capacitor")
    return f"c.{instance}.{device.path}.c1"


def device_width(device):
    """w of a device, or of a fixed-width kit resistor the width that its model name gives (5p73 is 5.73 um)."""
    if "w" in device.params:
        return spice_number(device.params["w"])
    if FIXED_WIDTH_RESISTOR.fullmatch(device.model):
        whole, fraction = device.model.rsplit("_", 1)[1].split("p")
        return float(f"{whole}.{fraction}")
    raise NetlistError(f"{device.path}: {device.model} has no width")


def resistor_paths(device, instance="xvga"):
    """Head and body resistors of a res_high_po, however its width is written."""
    inner = f"{instance}.{device.path}"
    if FIXED_WIDTH_RESISTOR.fullmatch(device.model):
        inner += ".x0"
    elif device.model != "sky130_fd_pr__res_high_po":
        raise NetlistError(f"{device.path}: {device.model} is not a res_high_po")
    return f"r.{inner}.rhead", f"r.{inner}.rbody"
