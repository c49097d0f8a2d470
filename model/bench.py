#!/usr/bin/env python3
"""Model bench: the channel's model against its own ac sweep at one corner, printed as `name = value`."""

import argparse
import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import figures as fig  # noqa: E402
from model import netlist, operating_point  # noqa: E402
from model.channel import SLICES, differential_response, output_noise  # noqa: E402
from model.mismatch import Mismatch, String, matching_constants, span_devices  # noqa: E402
from model.parameters import Roles, half_circuits  # noqa: E402

FREQUENCY = np.linspace(fig.BAND_HZ[0], fig.BAND_HZ[1], 9)
SOURCE_OHM_SIDE = fig.SOURCE_OHM / 2
MISMATCH_SEED = 1
MAXIMUM_GAIN = (1, fig.CODES - 1)
SETTINGS = [(range_hi, code) for range_hi in (0, 1) for code in range(fig.CODES)]


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise fig.FigureError(f"{name} is not set")
    return value


def model_responses(roles, blocks, frequency):
    """Model response of every setting, indexed like figures.read_ac_folder."""
    omega = 2 * np.pi * frequency
    return np.array([differential_response(half_circuits(roles, blocks, setting), omega)
                     for setting in SETTINGS])


def drain_noise(roles, blocks, header, folder, frequency=fig.CENTRE_HZ):
    """Drain noise current density of each slice's pair, load and dump device at maximum gain.

    One finger of each is simulated alone at its own bias, and a device's noise is that of its
    finger times the number of fingers.
    """
    block = blocks[MAXIMUM_GAIN]
    keys, devices = [], []
    for slice_name in SLICES:
        for role in ("pair", "load", "dump"):
            fingers = roles.mosfets[slice_name, "p", role][0]
            finger = fingers[0]
            bias = operating_point.physical_bias(block, netlist.mosfet_path(finger))
            keys.append((slice_name, role, len(fingers)))
            devices.append((finger.path, finger.model, finger.params, bias))

    deck = Path(folder) / "model_noise.sp"
    operating_point.write_noise_deck(deck, header, devices, frequency)
    text = operating_point.run_ngspice(deck, folder, "model_noise.log")
    densities = operating_point.parse_noise(text, len(devices))
    return {(slice_name, role): density * count for (slice_name, role, count), density in zip(keys, densities)}


def model_noise_figure_db(roles, blocks, temp_k, noise, frequency=fig.CENTRE_HZ):
    """Noise figure at maximum gain against the 100 ohm source, from the model's noise currents."""
    omega = 2 * np.pi * frequency
    sides = half_circuits(roles, blocks, MAXIMUM_GAIN)
    for side in sides.values():
        for slice_name, part in side.slices.items():
            for role in ("pair", "load", "dump"):
                getattr(part, role)["drain_noise"] = noise[slice_name, role]
    y_source = 1 / SOURCE_OHM_SIDE
    onoise = np.sqrt(sum(output_noise(side, omega, temp_k, y_source) for side in sides.values()))
    gain = differential_response(sides, omega, y_source)
    return fig.noise_figure_db(onoise, gain)


def write_responses(path, frequency, h):
    """The model's 32 responses for the datasheet: frequency, then real and imaginary parts by setting."""
    columns = [frequency]
    for response in h:
        columns += [response.real, response.imag]
    np.savetxt(path, np.column_stack(columns), fmt="%.9e",
               header="model/bench.py: frequency, then re and im of each setting, lo 00 to hi 15")


def figures(h, frequency):
    """Gain range, step error, maximum gain and phase variation of 32 responses."""
    hi = h[fig.setting_index(1, 0):fig.setting_index(1, fig.CODES)]
    lo = h[fig.setting_index(0, 0):fig.setting_index(0, fig.CODES)]
    centre = fig.frequency_index(frequency)
    return {
        "gain_range_db": fig.gain_range_db(hi[:, centre]),
        "step_error_db": fig.worst_step_error_db(fig.gain_db(hi[:, centre]), fig.gain_db(lo[:, centre])),
        "max_gain_db": fig.max_gain_db(hi, frequency),
        "phase_var_deg": fig.phase_var_deg(h, frequency),
    }


def comparison(model, transistor):
    """Model and transistor figures side by side, with the agreement figures."""
    lines = [("phase_var_error_deg", abs(model["phase_var_deg"] - transistor["phase_var_deg"]))]
    for name in ("phase_var_deg", "gain_range_db", "step_error_db", "max_gain_db"):
        lines.append((name, model[name]))
        stem, unit = name.rsplit("_", 1)
        lines.append((f"{stem}_transistor_{unit}", transistor[name]))
    return lines


def global_models(header):
    """The kit's global models file, which holds the matching constants, as the header includes it."""
    for line in Path(header).read_text().splitlines():
        fields = line.split()
        if len(fields) == 2 and fields[0].lower() == ".include" and fields[1].endswith("models_global.spice"):
            return fields[1]
    raise fig.FigureError(f"{header}: no models_global.spice included")


def mismatch_figures(roles, blocks, devices, frequency, seeds, header):
    """Span, gain range, step error and phase variation of each of a number of fixed seeds."""
    constants = matching_constants(global_models(header))
    mismatch = Mismatch(roles, blocks, devices, constants)
    rng = np.random.default_rng(MISMATCH_SEED)
    omega = 2 * np.pi * frequency
    found = {name: [] for name in ("span_v", "gain_range_db", "step_error_db", "phase_var_deg")}
    for _ in range(seeds):
        seed = mismatch.draw(rng)
        found["span_v"].append(mismatch.span(seed))
        for name, number in figures(mismatch.responses(seed, omega), frequency).items():
            if name in found:
                found[name].append(number)
    return {name: np.array(values) for name, values in found.items()}


def spread(name, values):
    """Mean and sigma of a figure over the seeds, as printed lines."""
    stem, unit = name.rsplit("_", 1)
    return [
        (f"mismatch_{stem}_mean_{unit}", float(np.mean(values))),
        (f"mismatch_{stem}_sigma_{unit}", float(np.std(values, ddof=1))),
    ]


def main():
    arguments = argparse.ArgumentParser(description=__doc__)
    arguments.add_argument("--seeds", type=int, default=100, help="mismatch seeds of the model")
    arguments.add_argument("--points", type=int, default=len(FREQUENCY),
                           help="model frequency points across the band for phase_var_fine_deg")
    options = arguments.parse_args()
    if options.seeds < 1 or options.points < 2:
        raise fig.FigureError("--seeds must be at least 1 and --points at least 2")

    header = environment("SIGNOFF_HEADER")
    cells = environment("SIGNOFF_NETLIST")
    folder = Path(environment("SIGNOFF_DIR"))
    temp_k = float(environment("SIGNOFF_TEMP")) + 273.15

    devices, elements = netlist.read_cell("vga", cells, ROOT / "ip" / "vga.spice")
    mixer, _ = netlist.read_cell("mixer_load", ROOT / "bench" / "mixer_load.spice")
    roles = Roles(devices, elements, mixer)
    printed = [device for (devices_of_role, _) in roles.mosfets.values() for device in devices_of_role]
    passives = [device for device in devices if device.model == netlist.MIM
                or device.model.startswith("sky130_fd_pr__res_high_po")]
    passives += [device for group in span_devices(devices).values() for device in group]

    deck = folder / "model.sp"
    string = String(devices)
    operating_point.write_deck(deck, header, cells, ROOT, printed, passives, mixer, string.nodes, FREQUENCY)
    text = operating_point.run_ngspice(deck, folder, "model_ngspice.log")
    blocks = operating_point.parse_prints(text)

    h_transistor, frequency = fig.read_ac_folder(folder)
    h_model = model_responses(roles, blocks, frequency)
    write_responses(folder / "model_ac.dat", frequency, h_model)

    lines = comparison(figures(h_model, frequency), figures(h_transistor, frequency))
    noise = drain_noise(roles, blocks, header, folder)
    lines.append(("nf_db", model_noise_figure_db(roles, blocks, temp_k, noise)))
    pair = half_circuits(roles, blocks, MAXIMUM_GAIN)["p"].slices["a"].pair
    lines.append(("pair_noise_gamma", noise["a", "pair"] / (4 * fig.BOLTZMANN * temp_k * pair["gm"])))

    if options.points != len(FREQUENCY):
        fine = np.linspace(fig.BAND_HZ[0], fig.BAND_HZ[1], options.points)
        lines.append(("phase_var_fine_deg", fig.phase_var_deg(model_responses(roles, blocks, fine), fine)))

    seeds = mismatch_figures(roles, blocks, devices, frequency, options.seeds, header)
    step_error, phase_var = seeds["step_error_db"], seeds["phase_var_deg"]
    lines += [
        ("mismatch_step_error_db", float(np.max(step_error))),
        ("mismatch_step_error_p99_db", float(np.percentile(step_error, 99))),
        ("mismatch_phase_var_deg", float(np.max(phase_var))),
        ("mismatch_phase_var_p99_deg", float(np.percentile(phase_var, 99))),
    ]
    if options.seeds > 1:
        for name in ("span_v", "gain_range_db", "step_error_db"):
            lines += spread(name, seeds[name])
    fig.print_figures(lines)


if __name__ == "__main__":
    try:
        main()
    except (fig.FigureError, netlist.NetlistError) as error:
        print(f"model: {error}", file=sys.stderr)
        sys.exit(1)
