"""Operating points of the channel at each setting, read from ngspice, with its own ac sweep."""

import re
import subprocess
from pathlib import Path

import numpy as np

from model import netlist
from model.figures import CODES, FigureError

# Small-signal values of each MOSFET. Intrinsic ones come in the device's own frame (drain is
# the higher node of an nfet); capbd and capbs follow the netlist's drain and source.
MOSFET_VALUES = ("gm", "gds", "gmbs", "cgg", "cdd", "cdg", "cds", "css", "csd", "csg",
                 "cgso", "cgdo", "capbd", "capbs", "id", "vgs", "vds", "vbs", "vth")
SETTING_NETS = ("a_load", "a_dump", "b_load", "b_dump", "d_load", "d_dump")

# Each setting's operating point is written before its ac sweep, so one ngspice run gives both.
SETTING_LOOP = """\
foreach range 0 1
  set tag = lo
  if $range = 1
    set tag = hi
  end
  let level = @vsupply[dc] * $range
  alter vrange dc = $&level
  foreach code 00 01 02 03 04 05 06 07 08 09 10 11 12 13 14 15
    let c = $code
    let level0 = @vsupply[dc] * (c % 2)
    let level1 = @vsupply[dc] * (floor(c / 2) % 2)
    let level2 = @vsupply[dc] * (floor(c / 4) % 2)
    let level3 = @vsupply[dc] * (floor(c / 8) % 2)
    alter vcode0 dc = $&level0
    alter vcode1 dc = $&level1
    alter vcode2 dc = $&level2
    alter vcode3 dc = $&level3
    op
    echo "setting $tag $code"
{prints}
    destroy
    ac lin {points} {start} {stop}
    let vout = v(outp) - v(outn)
    let vin = v(inp) - v(inn)
    wrdata ac_{{$tag}}_{{$code}}.dat vout vin
    destroy
  end
end
"""

PIN_SOURCES = """\
* balanced source, 1 V differential
Vsp sp 0 dc 0 ac 0.5
Vsn sn 0 dc 0 ac 0.5 180

* pin levels, set by the loop below
Vrange range_hi_drive 0 dc 0
Vcode0 code0_drive 0 dc 0
Vcode1 code1_drive 0 dc 0
Vcode2 code2_drive 0 dc 0
Vcode3 code3_drive 0 dc 0
"""

PRINTED = re.compile(r"^(@\S+\[\w+\]|v\([\w.]+\))\s*=\s*(\S+)\s*$", re.IGNORECASE)
SETTING = re.compile(r"^setting (lo|hi) (\d\d)$")


def setting_prints(mosfets, instance="xvga"):
    lines = [f"    print @{netlist.mosfet_path(device, instance)}[{value}]"
             for device in mosfets for value in MOSFET_VALUES]
    lines += [f"    print v({instance}.{net})" for net in SETTING_NETS]
    return "\n".join(lines)


def passive_prints(devices, mixer, nodes):
    """Values that do not move with the setting: MIMs, poly resistors, the string, its feeds and the mixer load."""
    lines = [f"print v(xvga.{node})" for node in nodes]
    for device in devices:
        if device.model == netlist.MIM:
            lines.append(f"print @{netlist.mim_path(device)}[capacitance]")
        elif device.model.startswith("sky130_fd_pr__res_high_po"):
            lines += [f"print @{path}[resistance]" for path in netlist.resistor_paths(device)]
        elif device.model in netlist.MOSFETS:
            lines += [f"print @{netlist.mosfet_path(device)}[{value}]" for value in ("gm", "gds", "id")]
    for device in mixer:
        if device.model == netlist.MIM:
            lines.append(f"print @{netlist.mim_path(device, 'xmixer')}[capacitance]")
        elif device.model.startswith("sky130_fd_pr__res_high_po"):
            lines += [f"print @{path}[resistance]" for path in netlist.resistor_paths(device, "xmixer")]
        elif device.model in netlist.MOSFETS:
            lines += [f"print @{netlist.mosfet_path(device, 'xmixer')}[{value}]" for value in MOSFET_VALUES]
    return "\n".join(lines)


def write_deck(path, header, cells, root, mosfets, passives, mixer, nodes, frequency):
    root = Path(root).resolve()
    loop = SETTING_LOOP.replace("{prints}", setting_prints(mosfets))
    loop = loop.format(points=len(frequency), start=f"{frequency[0]:.6g}", stop=f"{frequency[-1]:.6g}")
    text = "\n".join([
        "VGA channel, operating points and ac response of the 32 settings for the model",
        f".include {header}",
        f".include {cells}",
        f".include {root / 'ip' / 'vga.spice'}",
        f".include {root / 'bench' / 'fixture.spice'}",
        "",
        PIN_SOURCES,
        "* KLU gives the default solver's results, a quarter faster on the extracted channel",
        ".options klu",
        ".control",
        "set wr_vecnames=0",
        "op",
        "echo \"passives\"",
        passive_prints(passives, mixer, nodes),
        "destroy",
        loop,
        ".endc",
        ".end",
        "",
    ])
    Path(path).write_text(text)


def run_ngspice(deck, folder, log_name):
    """Printed values on stdout; notes and errors go to a log of their own so they never split a line."""
    log = Path(folder) / log_name
    notes = log.with_suffix(".stderr")
    with open(log, "w") as stream, open(notes, "w") as note_stream:
        result = subprocess.run(["ngspice", "-b", Path(deck).name], cwd=folder,
                                stdout=stream, stderr=note_stream)
    text = log.read_text(errors="replace")
    if result.returncode != 0:
        raise FigureError(f"ngspice exited with {result.returncode} on {deck} (see {log})")
    for line in text.splitlines() + notes.read_text(errors="replace").splitlines():
        lowered = line.lower()
        if lowered.startswith("error") or "simulation(s) aborted" in lowered or "no such vector" in lowered:
            raise FigureError(f"{log}: {line.strip()}")
    return text


def parse_prints(text):
    """{'passives': {...}, (range_hi, code): {...}} from the log of the deck."""
    blocks, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        if line == "passives":
            current = blocks.setdefault("passives", {})
            continue
        match = SETTING.match(line)
        if match:
            key = (1 if match.group(1) == "hi" else 0, int(match.group(2)))
            current = blocks.setdefault(key, {})
            continue
        match = PRINTED.match(line)
        if match and current is not None:
            name = match.group(1).lower()
            try:
                value = float(match.group(2))
            except ValueError:
                raise FigureError(f"unparsable value in {line!r}") from None
            if not np.isfinite(value):
                raise FigureError(f"non-finite value in {line!r}")
            current[name] = value
    expected = ["passives"] + [(range_hi, code) for range_hi in (0, 1) for code in range(CODES)]
    missing = [key for key in expected if key not in blocks]
    if missing:
        raise FigureError(f"operating points missing for {missing[:4]}")
    return blocks


def value(block, name):
    try:
        return block[name.lower()]
    except KeyError:
        raise FigureError(f"operating point has no {name}") from None


def physical_bias(block, path):
    """Gate, drain and bulk voltages of a device against its physical source (the lower node)."""
    vgs, vds, vbs = (value(block, f"@{path}[{name}]") for name in ("vgs", "vds", "vbs"))
    if vds < 0:
        return vgs - vds, -vds, vbs - vds
    return vgs, vds, vbs


def write_noise_deck(path, header, devices, frequency):
    """One copy of each device at its own bias, drain into 1 ohm, for its drain noise current.

    devices: (name, model, params, (vg, vd, vb)). The 1 ohm load is noiseless and far below the
    device's own output resistance, so the output noise in V/sqrt(Hz) is the drain noise in A.
    """
    lines = ["Drain noise of single devices at the channel's operating point", f".include {header}", ""]
    for index, (name, model, params, (vg, vd, vb)) in enumerate(devices):
        sizes = " ".join(f"{key}={params[key]}" for key in ("w", "l", "nf", "ad", "as", "pd", "ps") if key in params)
        lines += [
            f"* {name}",
            f"Vg{index} g{index} 0 dc {vg:.6g} ac 1",
            f"Vb{index} b{index} 0 dc {vb:.6g}",
            f"Vd{index} supply{index} 0 dc {vd:.6g}",
            f"Rd{index} d{index} supply{index} 1 noisy=0",
            f"X{index} d{index} g{index} 0 b{index} {model} {sizes}",
        ]
    lines += ["", ".control"]
    for index, (name, *_) in enumerate(devices):
        lines += [
            f"noise v(d{index}) vg{index} lin 1 {frequency:.6g} {frequency:.6g}",
            "setplot noise1",
            f"echo \"device {index}\"",
            "print onoise_spectrum",
            "destroy all",
        ]
    lines += [".endc", ".end", ""]
    Path(path).write_text("\n".join(lines))


def parse_noise(text, count):
    """Drain noise current density, A^2/Hz, of each device of write_noise_deck."""
    found, current = {}, None
    for line in text.splitlines():
        line = line.strip()
        match = re.match(r"^device (\d+)$", line)
        if match:
            current = int(match.group(1))
            continue
        match = re.match(r"^onoise_spectrum\s*=\s*(\S+)$", line)
        if match and current is not None:
            try:
                density = float(match.group(1))
            except ValueError:
                raise FigureError(f"unparsable noise in {line!r}") from None
            if not np.isfinite(density) or density < 0:
                raise FigureError(f"bad noise value in {line!r}")
            found[current] = density ** 2
            current = None
    missing = [index for index in range(count) if index not in found]
    if missing:
        raise FigureError(f"no drain noise for devices {missing}")
    return [found[index] for index in range(count)]
