#!/usr/bin/env python3
"""Tank trade of the interpolator core: a configuration for each tank, then the table of their runs."""

import argparse
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import vips_core  # noqa: E402
from model.figures import FigureError  # noqa: E402

TANK = ROOT / "ip" / "vips_tank_cap.spice"
CONFIG = ROOT / "sweeps" / "vips_core.toml"

# MIM side sets the resonance, de-Q length the loaded Q
MIM_SIDES_UM = (5.0, 5.5, 6.0, 6.5, 7.0)
DEQ_LENGTHS_UM = (3.0, 4.5, 7.0)

MIM_LINE = re.compile(r"^(XC\d+ \S+ vss sky130_fd_pr__cap_mim_m3_1) w=\S+ l=\S+$", re.MULTILINE)
DEQ_LINE = re.compile(r"^(XR\d+ \S+ \S+ vss sky130_fd_pr__res_high_po w=\S+) l=\S+$", re.MULTILINE)
TANK_CELL = 'name = "vips_tank_cap"\n'


def point_name(side, length):
    return f"mim{side:g}_deq{length:g}".replace(".", "p")


def tank_text(text, side, length):
    text, mims = MIM_LINE.subn(rf"\1 w={side:g} l={side:g}", text)
    text, resistors = DEQ_LINE.subn(rf"\1 l={length:g}", text)
    if mims != 2 or resistors != 2:
        raise FigureError(f"tank capacitor block has {mims} MIM and {resistors} de-Q lines, expected 2 and 2")
    return text


def config_text(text, tank_path):
    if text.count(TANK_CELL) != 1:
        raise FigureError(f"{CONFIG.name}: no single vips_tank_cap cell")
    return text.replace(TANK_CELL, f'{TANK_CELL}schematic = "{tank_path}"\n')


def write(out):
    out = Path(out)
    tank, config = TANK.read_text(), CONFIG.read_text()
    names = []
    for side in MIM_SIDES_UM:
        for length in DEQ_LENGTHS_UM:
            name = point_name(side, length)
            folder = out / name
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "vips_tank_cap.spice").write_text(tank_text(tank, side, length))
            tank_path = (folder / "vips_tank_cap.spice").resolve().relative_to(ROOT)
            (folder / "config.toml").write_text(config_text(config, tank_path))
            names.append(name)
    print(" ".join(names))


def point_row(folder, corners):
    """Resonance at tt, then the worst over the corners of each figure of the trade."""
    figures = {}
    for corner in corners:
        run = folder / "run" / "spec" / "vips_core" / corner
        if not run.is_dir():
            raise FigureError(f"{run}: missing")
        figures[corner] = dict(vips_core.bench_figures(run))
    worst = lambda name: vips_core.worst_signed([figures[corner][name] for corner in corners])  # noqa: E731
    return {
        "resonance_ghz": figures[corners[0]]["resonance_ghz"],
        "gain_phase_deg": max(figures[corner]["gain_phase_deg"] for corner in corners),
        "state_gain_phase_deg": max(figures[corner]["state_gain_phase_deg"] for corner in corners),
        "crosstalk_db": worst("crosstalk_db"),
        "crosstalk_deg": worst("crosstalk_deg"),
        "state_crosstalk_db": worst("state_crosstalk_db"),
        "state_crosstalk_deg": worst("state_crosstalk_deg"),
        "gain_db": min(figures[corner]["gain_db"] for corner in corners),
    }


def table(out, corners):
    out = Path(out)
    lines = [f"Corners: {', '.join(corners)}. Resonance at {corners[0]}, the other columns the worst corner.",
             "",
             "| MIM side (um) | De-Q length (um) | Resonance (GHz) | Gain-dependent phase (deg) "
             "| Of one state (deg) | Crosstalk (dB) | Crosstalk (deg) | State crosstalk (dB) | State crosstalk (deg) "
             "| Least gain (dB) |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for side in MIM_SIDES_UM:
        for length in DEQ_LENGTHS_UM:
            row = point_row(out / point_name(side, length), corners)
            lines.append(f"| {side:g} | {length:g} | {row['resonance_ghz']:.3f} | {row['gain_phase_deg']:.2f} "
                         f"| {row['state_gain_phase_deg']:.2f} | {row['crosstalk_db']:.3f} | {row['crosstalk_deg']:.2f} | {row['state_crosstalk_db']:.3f} "
                         f"| {row['state_crosstalk_deg']:.2f} | {row['gain_db']:.2f} |")
    print("\n".join(lines))


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("action", choices=("write", "table"))
    parser.add_argument("out")
    parser.add_argument("--corners", default=",".join(vips_core.CORNERS))
    args = parser.parse_args(argv[1:])
    try:
        if args.action == "write":
            write(args.out)
        else:
            table(args.out, args.corners.split(","))
    except FigureError as error:
        print(f"vips_trade.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
