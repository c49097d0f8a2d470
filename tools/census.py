#!/usr/bin/env python3
"""Device census of the netlists that a bench simulates: which models stand inside the IP."""

import argparse
import re
import sys
from collections import Counter
from pathlib import Path

CHANNEL = {"vga", "bias", "core", "gm", "commutator", "tank_cap", "inductor", "dac"}
REQUIRED = {"vga", "bias", "core", "inductor", "dac"}
DRAWN = {"bias", "core", "dac"}
ALLOWED = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po", "sky130_fd_pr__cap_mim_m3_1"}

# The interpolator adds the decoder's standard cells, whose pull-ups are pfet_01v8_hvt. Those
# devices are allowed inside a kit cell and nowhere else.
VIPS = {"vips", "vips_analog", "vips_core", "vips_gm", "polarity_quad", "vips_tank_cap", "vips_dac",
        "vips_decoder", "vips_weight", "bias", "inductor"}
VIPS_REQUIRED = {"bias", "vips_core", "inductor", "vips_dac"}
CELL_PREFIX = "sky130_fd_sc_hd__"
CELL_DEVICES = {"sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__pfet_01v8_hvt"}
# Extraction names res_high_po by its fixed width, for example sky130_fd_pr__res_high_po_0p35.


def cards(text):
    """Lines with continuations joined, comments and control blocks dropped."""
    text = re.sub(r"(?ims)^\.control\b.*?^\.endc\b", "", text)
    joined = []
    for line in text.split("\n"):
        line = line.strip()
        line = re.sub(r"\s\$.*", "", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    return joined


def subcircuits(text):
    """{name: [element lines]} of every .subckt in the text."""
    found, name = {}, None
    for line in cards(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            name = words[1].lower()
            found[name] = []
        elif words[0].lower() == ".ends":
            name = None
        elif name is not None and not words[0].startswith("."):
            found[name].append(words)
    return found


def element_kind(words, names):
    """A subcircuit instance's model or cell, or the element's letter."""
    if words[0][0].lower() != "x":
        return words[0][0].upper()
    nodes = [word for word in words[1:] if "=" not in word]
    return nodes[-1].lower() if nodes[-1].lower() in names else nodes[-1]


def reached(circuits, top="vga", blocks=CHANNEL):
    """The subcircuits under the top ones, themselves included; top is a name or a list."""
    found, todo = [], [top] if isinstance(top, str) else list(top)
    while todo:
        name = todo.pop(0)
        if name in found:
            continue
        found.append(name)
        for words in circuits[name]:
            kind = element_kind(words, circuits)
            if kind in circuits:
                todo.append(kind)
            elif kind.lower() in blocks:
                raise ValueError(f"no .subckt for {kind.lower()}")
    return found


def wire_load(name, words):
    """A labelled wire-load estimate, or a wiring capacitance of a drawn block's extraction."""
    if words[0][0].lower() != "c":
        return False
    if words[0].lower().startswith("cwire"):
        return True
    return name in DRAWN and re.fullmatch(r"cw\d+", words[0].lower()) is not None


def census(texts, top="vga"):
    """Counts of each model or element kind in each subcircuit of the IP, and the lines that break the device rule.

    top is "vga" for the channel, or one or more of the interpolator's subcircuits.
    """
    tops = [top] if isinstance(top, str) else list(top)
    blocks, required = (CHANNEL, REQUIRED) if tops == ["vga"] else (VIPS, VIPS_REQUIRED | set(tops))
    circuits = {}
    for text in texts:
        circuits.update(subcircuits(text))
    missing = sorted(required - set(circuits))
    if missing:
        raise ValueError(f"no .subckt for {', '.join(missing)}")
    counts, faults = {}, []
    for name in reached(circuits, tops, blocks):
        counts[name] = Counter()
        for words in circuits[name]:
            kind = element_kind(words, circuits)
            counts[name][kind] += 1
            if kind in circuits:
                continue
            if kind in ALLOWED or re.fullmatch(r"sky130_fd_pr__res_high_po_\d+p\d+", kind):
                continue
            if name.startswith(CELL_PREFIX) and kind in CELL_DEVICES:
                continue
            if name == "inductor" and kind in ("L", "R"):
                continue
            if wire_load(name, words):
                continue
            faults.append(f"{name}: {' '.join(words[:4])}")
    return counts, faults


def flattened(counts, top="vga"):
    """Element counts of the whole IP, each subcircuit counted once for every instance of it."""
    total = Counter()
    if not isinstance(top, str):
        for name in top:
            total.update(flattened(counts, name))
        return total
    for kind, count in counts[top].items():
        if kind in counts:
            total.update({inner: count * number for inner, number in flattened(counts, kind).items()})
        else:
            total[kind] += count
    return total


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--top", default="vga", help="vga, or the interpolator's top subcircuits, comma-separated")
    parser.add_argument("paths", nargs="+", metavar="NETLIST")
    args = parser.parse_args(argv)
    tops = args.top.split(",")
    ip = "channel" if tops == ["vga"] else "interpolator"

    try:
        counts, faults = census([Path(path).read_text() for path in args.paths], tops)
    except (OSError, ValueError) as error:
        sys.exit(f"census: {error}")
    cells = Counter()
    for name, kinds in counts.items():
        if name.startswith(CELL_PREFIX):
            cells.update(kinds)
            continue
        print(f"{name:11s} " + ", ".join(f"{kind} {count}" for kind, count in sorted(kinds.items())))
    if cells:
        print(f"{'cells':11s} " + ", ".join(f"{kind} {count}" for kind, count in sorted(cells.items()))
              + f" (in the {sum(1 for name in counts if name.startswith(CELL_PREFIX))} kinds of cell used)")
    for fault in faults:
        print(f"not allowed inside the {ip}: {fault}")
    total = flattened(counts, tops)
    print(f"devices in one {ip}: " + ", ".join(f"{kind.removeprefix('sky130_fd_pr__')} {count}" for kind, count in sorted(total.items())))
    sys.exit(1 if faults else 0)


if __name__ == "__main__":
    main(sys.argv[1:])
