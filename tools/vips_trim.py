#!/usr/bin/env python3
"""Offset trim search of the interpolator on one mismatch sample, read again over temperature and supply."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures as fig  # noqa: E402
from model.operating_point import run_ngspice  # noqa: E402

CODES = 32
CENTRE_CODE = 16
TOP_WEIGHT = 0.9
LOWEST_WEIGHT = 0.9 * 10 ** (-0.3)

# temperature in C and supply in V at which the trimmed sample is read again
CONDITIONS = [(27, 1.8), (-40, 1.8), (85, 1.8), (27, 1.7), (27, 1.9)]

# I and Q pin states: the path under test at its top (reference) or at zero (leak)
# Phase state 0 puts I at its top and Q at zero, state 8 the reverse.
STATES = {
    ("i", "reference"): 0,
    ("i", "leak"): 8,
    ("q", "reference"): 8,
    ("q", "leak"): 0,
}

PINS = """
* I and Q sources; the control block turns one of them off
Vip si_p 0 dc 0 ac 0.5
Vin si_n 0 dc 0 ac 0.5 180
Vqp sq_p 0 dc 0 ac 0.5 -90
Vqn sq_n 0 dc 0 ac 0.5 90

Xanalog ip in qp qn outp outn vdd 0 iref i_sign {i_sel} q_sign {q_sel} itrim0 itrim1 itrim2 itrim3 itrim4
+ qtrim0 qtrim1 qtrim2 qtrim3 qtrim4 vips_analog
Xi_weight iphase0 iphase1 iphase2 iphase3 iphase4 mag0 mag1 i_sign {i_sel} vdd 0 vips_weight
Xq_weight qphase0 qphase1 qphase2 qphase3 qphase4 mag0 mag1 q_sign {q_sel} vdd 0 vips_weight

{pin_sources}
.save v(outp) v(outn) v(ip) v(in) v(qp) v(qn)
.options klu noopiter
"""


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fig.FigureError(f"{name} is not set")
    return value


def pin_sources():
    lines = []
    for name in ([f"iphase{bit}" for bit in range(5)] + [f"qphase{bit}" for bit in range(5)]
                 + ["mag0", "mag1"]):
        lines.append(f"R{name} {name}_drive {name} 1k")
        lines.append(f"V{name} {name}_drive 0 dc 0")
    return "\n".join(lines)


def set_pins(prefix, value, bits):
    """Control lines that put a code on the drive sources of PREFIX0.. through the supply level."""
    lines = []
    for bit in range(bits):
        level = "vdd_level" if (value >> bit) & 1 else "0"
        lines.append(f"let pin = {level}")
        lines.append(f"alter v{prefix}{bit} dc = $&pin")
    return lines


def measure(path, state, tag, i_code, q_code):
    """Control lines for one ac point of one path with its own source alone."""
    phase = STATES[(path, state)]
    lines = set_pins("iphase", phase, 5) + set_pins("qphase", (phase + 24) % CODES, 5)
    lines += set_pins("itrim", i_code, 5) + set_pins("qtrim", q_code, 5)
    on, off = ("i", "q") if path == "i" else ("q", "i")
    source = {"i": ("vip", "vin"), "q": ("vqp", "vqn")}
    lines += [f"alter {source[on][0]} acmag = 0.5", f"alter {source[on][1]} acmag = 0.5",
              f"alter {source[off][0]} acmag = 0", f"alter {source[off][1]} acmag = 0"]
    lines += [
        "ac lin 1 2.44g 2.44g",
        "let vout = v(outp) - v(outn)",
        f"let vin = v({path}p) - v({path}n)",
        f"wrdata {tag}.dat vout vin",
        "destroy",
    ]
    return lines


def write_deck(path, header, cells, body):
    netlist = PINS.format(
        i_sel=" ".join(f"i_sel{line}" for line in range(33)),
        q_sel=" ".join(f"q_sel{line}" for line in range(33)),
        pin_sources=pin_sources(),
    )
    text = "\n".join([
        "Interpolator, offset trim search",
        f".include {header}",
        f".include {cells}",
        f".include {ROOT / 'ip' / 'vips_analog.spice'}",
        f".include {ROOT / 'ip' / 'vips_core.spice'}",
        f".include {ROOT / 'bench' / 'vips_fixture.spice'}",
        netlist,
        ".control",
        "set wr_vecnames=0",
        "let vdd_level = @vsupply[dc]",
        *set_pins("mag", 0, 2),
        *body,
        ".endc",
        ".end",
        "",
    ])
    Path(path).write_text(text)


def response(folder, tag):
    _, h = fig.read_ac_response(Path(folder) / f"{tag}.dat")
    if len(h) != 1:
        raise fig.FigureError(f"{tag}.dat: expected one frequency point")
    return h[0]


def residual_weight(folder, path, leak_tag, reference_tag):
    """Weight that a path keeps where the table asks for zero, signed against its top weight."""
    ratio = response(folder, leak_tag) / response(folder, reference_tag)
    return TOP_WEIGHT * float(np.real(ratio))


def best_code(residuals):
    """Trim code with the smallest residual; the lower code where two tie."""
    residuals = np.asarray(residuals, dtype=float)
    if residuals.shape != (CODES,) or not np.all(np.isfinite(residuals)):
        raise fig.FigureError("trim search needs a finite residual at each of the 32 codes")
    return int(np.argmin(np.abs(residuals)))


def axis_phase_deg(residual, weight=LOWEST_WEIGHT):
    """Phase error of an axis state at a weight, from the other path's residual."""
    return float(np.degrees(np.arctan2(abs(residual), weight)))


def search(folder, header, cells):
    body = []
    for path in ("i", "q"):
        body += measure(path, "reference", f"search_{path}_reference", CENTRE_CODE, CENTRE_CODE)
        for code in range(CODES):
            i_code, q_code = (code, CENTRE_CODE) if path == "i" else (CENTRE_CODE, code)
            body += measure(path, "leak", f"search_{path}_{code:02d}", i_code, q_code)
    deck = Path(folder) / "trim_search.sp"
    write_deck(deck, header, cells, body)
    run_ngspice(deck, folder, "trim_search.log")

    codes, steps, before = {}, {}, {}
    for path in ("i", "q"):
        residuals = [residual_weight(folder, path, f"search_{path}_{code:02d}", f"search_{path}_reference")
                     for code in range(CODES)]
        codes[path] = best_code(residuals)
        steps[path] = float(np.mean(np.abs(np.diff(residuals))))
        before[path] = residuals[CENTRE_CODE]
    return codes, steps, before


def reread(folder, header, cells, codes):
    body = []
    for index, (temp, vdd) in enumerate(CONDITIONS):
        body += [f"option temp={temp}", f"alter vsupply dc = {vdd}", f"alter vmixer dc = {vdd}",
                 "let vdd_level = @vsupply[dc]", *set_pins("mag", 0, 2)]
        for trimmed, (i_code, q_code) in (("centre", (CENTRE_CODE, CENTRE_CODE)),
                                          ("trimmed", (codes["i"], codes["q"]))):
            for path in ("i", "q"):
                for state in ("reference", "leak"):
                    body += measure(path, state, f"read_{index}_{trimmed}_{path}_{state}", i_code, q_code)
    deck = Path(folder) / "trim_read.sp"
    write_deck(deck, header, cells, body)
    run_ngspice(deck, folder, "trim_read.log")

    readings = {}
    for index in range(len(CONDITIONS)):
        for trimmed in ("centre", "trimmed"):
            for path in ("i", "q"):
                readings[index, trimmed, path] = residual_weight(
                    folder, path, f"read_{index}_{trimmed}_{path}_leak", f"read_{index}_{trimmed}_{path}_reference")
    return readings


def condition_name(temp, vdd):
    return f"{'m' if temp < 0 else ''}{abs(temp)}c_{vdd:.1f}".replace(".", "v")


def main():
    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))

    codes, steps, before = search(folder, header, cells)
    readings = reread(folder, header, cells, codes)

    lines = [
        ("trim_code_i", codes["i"]),
        ("trim_code_q", codes["q"]),
        ("trim_step_weight", float(np.mean([steps["i"], steps["q"]]))),
        ("residual_before", max(abs(before["i"]), abs(before["q"]))),
        ("axis_phase_before_deg", max(axis_phase_deg(before["i"]), axis_phase_deg(before["q"]))),
    ]
    for index, (temp, vdd) in enumerate(CONDITIONS):
        worst = max(abs(readings[index, "trimmed", path]) for path in ("i", "q"))
        lines.append((f"residual_after_{condition_name(temp, vdd)}", worst))
    after = [abs(readings[index, "trimmed", path]) for index in range(len(CONDITIONS)) for path in ("i", "q")]
    lines.append(("residual_after_worst", max(after)))
    lines.append(("axis_phase_after_deg", axis_phase_deg(max(after))))

    fig.print_figures(lines)


if __name__ == "__main__":
    try:
        main()
    except fig.FigureError as error:
        print(f"vips_trim: {error}", file=sys.stderr)
        sys.exit(1)
