"""Figure arithmetic of the VGA channel, shared by the bench post script and the model."""

import os
import re
import sys
from collections import namedtuple
from pathlib import Path

import numpy as np

CENTRE_HZ = 2.44e9
BAND_HZ = (2.40e9, 2.48e9)
CODES = 16
STEP_DB = 0.75
SOURCE_OHM = 100.0
BOLTZMANN = 1.380649e-23
T0_K = 290.0

POINTS_PER_CYCLE = 64
P1DB_CYCLES = 8
TRAN_WINDOW_S = 40e-9
TRAN_START_S = 10e-9
TRAN_SETTLE_S = 100e-9
TRAN_PART_S = 20e-9

QUAD_NODES = ("vdd", "outp", "outn", "xap", "xan", "xbp", "xbn", "xdp", "xdn",
              "a_load", "a_dump", "b_load", "b_dump", "d_load", "d_dump")

# Drain, gate and source of each quad device
QUAD_DEVICES = {
    f"{quad}_{role}_{side}": (f"out{side}" if role == "load" else "vdd", f"{quad}_{role}", f"x{quad}{side}")
    for quad in "abd"
    for side in "pn"
    for role in ("load", "dump")
}


class FigureError(ValueError):
    pass


def setting_index(range_hi, code):
    return CODES * range_hi + code


# wrdata readers

def read_text(path):
    path = Path(path)
    try:
        return path.read_text()
    except FileNotFoundError:
        raise FigureError(f"{path}: missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise FigureError(f"{path}: unreadable ({error})") from None


def read_table(path, columns):
    path = Path(path)
    text = read_text(path)

    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        # A line starting with # is skipped, so that a generated file can name its source.
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if len(fields) != columns:
            raise FigureError(f"{path}: line {number} has {len(fields)} columns, expected {columns}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise FigureError(f"{path}: line {number} holds an unparsable number") from None

    if not rows:
        raise FigureError(f"{path}: empty")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise FigureError(f"{path}: NaN or infinite value")
    return table


def read_vectors(path, count, complex_values=False):
    """Scale and vectors of a wrdata file holding `count` vectors side by side."""
    width = 3 if complex_values else 2
    table = read_table(path, count * width)
    scale = table[:, 0]
    tolerance = 1e-6 * np.max(np.abs(scale))

    vectors = []
    for i in range(count):
        block = table[:, i * width:(i + 1) * width]
        if np.any(np.abs(block[:, 0] - scale) > tolerance):
            raise FigureError(f"{path}: scale column of vector {i + 1} differs from the first")
        vectors.append(block[:, 1] + 1j * block[:, 2] if complex_values else block[:, 1])
    return scale, vectors


def check_time(time, path):
    if len(time) < 2 or np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise FigureError(f"{path}: time column is not ascending")


def level_files(folder, prefix):
    """Files PREFIX_0.dat, PREFIX_1.dat ... (zero padding allowed) in numeric order, with no gap."""
    pattern = re.compile(rf"{re.escape(prefix)}_(\d+)\.dat")
    numbered = {}
    for path in Path(folder).glob(f"{prefix}_*.dat"):
        match = pattern.fullmatch(path.name)
        if match:
            numbered[int(match.group(1))] = path
    if not numbered:
        raise FigureError(f"{folder}: no {prefix}_N.dat files")
    if sorted(numbered) != list(range(len(numbered))):
        raise FigureError(f"{folder}: {prefix}_N.dat files are not numbered 0 to {len(numbered) - 1}")
    return [numbered[i] for i in range(len(numbered))]


# Frequency points

def read_ac_response(path):
    """Frequencies and vout/vin of one ac file."""
    frequency, (vout, vin) = read_vectors(path, 2, complex_values=True)
    if np.any(vin == 0):
        raise FigureError(f"{path}: vin is zero")
    return frequency, vout / vin


def read_ac_responses(paths, frequency=None):
    """Frequencies and vout/vin of each ac file, all on the grid given or else on the first file's."""
    first = "the grid given"
    h = []
    for path in paths:
        scale, response = read_ac_response(path)
        if frequency is None:
            frequency, first = scale, Path(path).name
        elif len(scale) != len(frequency) or np.any(np.abs(scale - frequency) > 1e-6 * frequency):
            raise FigureError(f"{path}: frequencies differ from {first}")
        h.append(response)
    if not h:
        raise FigureError("no ac files")
    return frequency, h


def read_ac_folder(folder):
    """Responses of the 32 settings, indexed by setting_index, on one frequency grid."""
    folder = Path(folder)
    paths = [folder / f"ac_{name}_{code:02d}.dat" for name in ("lo", "hi") for code in range(CODES)]
    frequency, h = read_ac_responses(paths)
    return np.array(h), frequency


def frequency_index(frequency, target=CENTRE_HZ):
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-6 * target:
        raise FigureError(f"no point at {target / 1e9:g} GHz")
    return index


def band_mask(frequency, band=BAND_HZ):
    mask = (frequency >= band[0] * (1 - 1e-6)) & (frequency <= band[1] * (1 + 1e-6))
    if not np.any(mask):
        raise FigureError("no point in the band")
    return mask


# Small-signal gain and phase

def gain_db(h):
    return 20 * np.log10(np.abs(h))


def max_gain_db(h_codes, frequency):
    """h_codes: one range, shape (codes, frequencies). Best code at each frequency, least over the band."""
    mask = band_mask(frequency)
    return float(np.min(np.max(gain_db(h_codes[:, mask]), axis=0)))


def gain_range_db(h_codes):
    return float(gain_db(h_codes[CODES - 1]) - gain_db(h_codes[0]))


def range_step_db(h_hi, h_lo):
    return float(gain_db(h_hi) - gain_db(h_lo))


def step_error_db(gains_db):
    """RMS error of codes 0..14 against ideal steps counted down from code 15."""
    gains_db = np.asarray(gains_db, dtype=float)
    codes = np.arange(CODES - 1)
    error = gains_db[codes] - gains_db[CODES - 1] + STEP_DB * (CODES - 1 - codes)
    return float(np.sqrt(np.mean(error ** 2)))


def worst_step_error_db(gains_hi_db, gains_lo_db):
    return max(step_error_db(gains_hi_db), step_error_db(gains_lo_db))


def phase_spread_deg(h_settings, reference):
    """RMS phase deviation over the settings at each frequency; h_settings has shape (settings, frequencies)."""
    # Phases are taken against one setting before the mean, because the raw phase of an
    # inverting channel sits near +-180 deg and would wrap between settings.
    relative = np.degrees(np.angle(h_settings / h_settings[reference]))
    deviation = relative - np.mean(relative, axis=0)
    return np.sqrt(np.mean(deviation ** 2, axis=0))


def phase_var_deg(h_settings, frequency, reference=setting_index(1, CODES - 1)):
    mask = band_mask(frequency)
    return float(np.max(phase_spread_deg(h_settings[:, mask], reference)))


def range_lead_deg(h_settings, frequency):
    """Phase of a code in the low range against the same code in the high range, in degrees.

    Returns the difference of largest magnitude over the 16 codes and the in-band points, with
    its sign: positive where the low range leads.
    """
    mask = band_mask(frequency)
    low = h_settings[setting_index(0, 0):setting_index(0, CODES), mask]
    high = h_settings[setting_index(1, 0):setting_index(1, CODES), mask]
    lead = np.degrees(np.angle(low / high))
    return float(lead.flat[np.argmax(np.abs(lead))])


def resonance_frequency(frequency, h):
    """Peak of |h|, refined by a parabola in dB through the three points around it."""
    magnitude = gain_db(h)
    peak = int(np.argmax(magnitude))
    if peak == 0 or peak == len(frequency) - 1:
        raise FigureError("resonance peak at the end of the sweep")

    x = frequency[peak - 1:peak + 2] - frequency[peak]
    a, b, _ = np.polyfit(x / x[2], magnitude[peak - 1:peak + 2], 2)
    return float(frequency[peak] - b / (2 * a) * x[2])


# Tones in a transient

def resample(time, values, start, stop, points):
    """Uniform grid over [start, stop), endpoint left out."""
    grid = start + (stop - start) * np.arange(points) / points
    return grid, np.interp(grid, time, values)


def cycle_window(time, frequency, cycles, stop=None):
    stop = time[-1] if stop is None else stop
    start = stop - cycles / frequency
    if cycles < 1 or start < time[0] - 1e-6 / frequency:
        raise FigureError(f"record shorter than {cycles} cycles")
    return start, stop


def tone_amplitude(time, values, frequency, cycles, stop=None):
    """Peak amplitude at `frequency` by a single DFT bin over the whole cycles ending at `stop`."""
    start, stop = cycle_window(time, frequency, cycles, stop)
    points = cycles * POINTS_PER_CYCLE
    grid, samples = resample(time, values, start, stop, points)
    phasor = np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start)))
    return float(2 * np.abs(phasor) / points)


# Compression and device voltages

def available_power_dbm(emf_amplitude):
    return float(10 * np.log10(emf_amplitude ** 2 / (8 * SOURCE_OHM) / 1e-3))


def compression_point_dbm(power_dbm, gains_db, drop_db=1.0):
    """Input power where the gain first falls drop_db below that of the lowest level."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    gains_db = np.asarray(gains_db, dtype=float)
    if len(power_dbm) < 3:
        raise FigureError(f"{len(power_dbm)} input levels, at least 3 are needed")
    if np.any(np.diff(power_dbm) <= 0):
        raise FigureError("input levels are not in ascending power")

    target = gains_db[0] - drop_db
    below = np.nonzero(gains_db <= target)[0]
    if len(below) == 0:
        raise FigureError(f"gain never falls {drop_db:g} dB within the levels given")
    i = below[0]
    fraction = (target - gains_db[i - 1]) / (gains_db[i] - gains_db[i - 1])
    return float(power_dbm[i - 1] + fraction * (power_dbm[i] - power_dbm[i - 1]))


def quad_device_vmax(nodes, devices=QUAD_DEVICES):
    """Worst |Vgs|, |Vgd| or |Vds| of each quad device; nodes maps node names to waveforms, and
    devices maps each device to its drain, gate and source nodes."""
    worst = {}
    for device, terminals in devices.items():
        drain, gate, source = (np.asarray(nodes[name]) for name in terminals)
        worst[device] = float(max(np.max(np.abs(gate - source)), np.max(np.abs(gate - drain)),
                                  np.max(np.abs(drain - source))))
    return worst


def quad_vmax_v(nodes, devices=QUAD_DEVICES):
    return max(quad_device_vmax(nodes, devices).values())


def compression_level(power_dbm, ip1db_dbm):
    """Index of the first input level at or above the compression point."""
    power_dbm = np.asarray(power_dbm, dtype=float)
    above = np.nonzero(power_dbm >= ip1db_dbm - 1e-9)[0]
    if len(above) == 0:
        raise FigureError(f"no input level at or above the compression point of {ip1db_dbm:.2f} dBm")
    return int(above[0])


def quad_vmax_to_compression(power_dbm, ip1db_dbm, level_nodes, devices=QUAD_DEVICES):
    """Worst quad device voltage over the levels up to the first one at or past compression.

    level_nodes holds one node map per input level, in the order of power_dbm. Returns the
    voltage and the power of the last level counted.
    """
    if len(level_nodes) != len(power_dbm):
        raise FigureError(f"{len(level_nodes)} sets of quad nodes for {len(power_dbm)} input levels")
    last = compression_level(power_dbm, ip1db_dbm)
    vmax = max(quad_vmax_v(nodes, devices) for nodes in level_nodes[:last + 1])
    return vmax, float(power_dbm[last])


# Noise

def noise_figure_db(onoise, gain):
    """onoise in V/sqrt(Hz) at the output, gain as vout/vemf from the open-circuit source voltage."""
    source = 4 * BOLTZMANN * T0_K * SOURCE_OHM * np.abs(gain) ** 2
    return float(10 * np.log10(1 + onoise ** 2 / source))


# Settings in a transient

Window = namedtuple("Window", "setting amplitude power_w")


def decode_settings(vdd, code_pins, range_pin):
    """Setting index of every sample; code_pins runs from code0 (LSB) to code3."""
    threshold = np.asarray(vdd) / 2
    code = sum((np.asarray(pin) > threshold).astype(int) << bit for bit, pin in enumerate(code_pins))
    return setting_index((np.asarray(range_pin) > threshold).astype(int), code)


def segments(settings):
    """First and last sample of every run of one setting."""
    edges = np.nonzero(np.diff(settings))[0]
    firsts = np.concatenate(([0], edges + 1))
    lasts = np.concatenate((edges, [len(settings) - 1]))
    return list(zip(firsts, lasts))


def settled_windows(time, settings, frequency=CENTRE_HZ):
    """Setting, start and stop of the last 40 ns, in whole tone cycles, of every settled segment.

    A segment after a pin edge is settled 100 ns after it begins. The first segment starts from
    the operating point of its own setting, so it only waits 10 ns for the tone to build up.
    """
    cycles = int(np.floor(TRAN_WINDOW_S * frequency + 1e-6))
    windows = []
    for first, last in segments(settings):
        stop = time[last]
        wait = TRAN_START_S if first == 0 else TRAN_SETTLE_S
        if stop - TRAN_WINDOW_S < time[first] + wait:
            continue
        start, _ = cycle_window(time, frequency, cycles, stop)
        windows.append((int(settings[last]), start, stop))
    return windows


def mean_power_w(time, isupply, vdd, start, stop, frequency=CENTRE_HZ):
    points = int(round((stop - start) * frequency)) * POINTS_PER_CYCLE
    _, power = resample(time, isupply * vdd, start, stop, points)
    return float(np.mean(power))


def tran_windows(time, vout, isupply, vdd, settings, frequency=CENTRE_HZ):
    """Output amplitude and supply power in every settled window; vout None for a record with no tone."""
    windows = []
    for setting, start, stop in settled_windows(time, settings, frequency):
        cycles = int(round((stop - start) * frequency))
        amplitude = None if vout is None else tone_amplitude(time, vout, frequency, cycles, stop)
        windows.append(Window(setting, amplitude, mean_power_w(time, isupply, vdd, start, stop, frequency)))
    return windows


def tran_ratio_db(windows, upper, lower):
    """Gain of one setting over another; a setting met more than once counts its last window."""
    amplitude = {window.setting: window.amplitude for window in windows}
    for setting in (upper, lower):
        if setting not in amplitude:
            range_name = "high" if setting >= CODES else "low"
            raise FigureError(f"no settled window at {range_name} range code {setting % CODES}")
    return float(20 * np.log10(amplitude[upper] / amplitude[lower]))


def tran_gain_range_db(windows):
    """Gain range of the high range."""
    return tran_ratio_db(windows, setting_index(1, CODES - 1), setting_index(1, 0))


def tran_range_step_db(windows):
    """High range code 15 against low range code 15."""
    return tran_ratio_db(windows, setting_index(1, CODES - 1), setting_index(0, CODES - 1))


def tran_settling_db(time, vout, settings, setting, frequency=CENTRE_HZ):
    """Gain over the first 20 ns of a setting's settled window against its last 20 ns.

    The window opens 100 ns after the setting's last run begins, as in tran_windows, so a
    positive figure means the output was still falling when the window opened.
    """
    runs = [(first, last) for first, last in segments(settings) if settings[last] == setting]
    if not runs:
        raise FigureError(f"setting {setting} never appears")
    first, last = runs[-1]
    start, stop = time[first] + TRAN_SETTLE_S, time[last]
    if stop - start < 2 * TRAN_PART_S:
        raise FigureError(f"setting {setting} lasts too short for an early and a late part after settling")

    cycles = int(np.floor(TRAN_PART_S * frequency + 1e-6))
    early = tone_amplitude(time, vout, frequency, cycles, start + cycles / frequency)
    late = tone_amplitude(time, vout, frequency, cycles, stop)
    if late == 0:
        raise FigureError(f"no output tone at the end of setting {setting}")
    return float(20 * np.log10(early / late))


DIP_CYCLES = 2


def tran_range_dip_db(time, vout, settings, frequency=CENTRE_HZ):
    """Depth of the output envelope under the lower settled level, worst range edge.

    Each pair of settled windows on either side of a range edge gives the two levels. The envelope
    is the tone over two cycles, stepped one cycle at a time from the end of the first window to the
    end of the second, so the pin glitches between them count as part of the change. A positive
    figure is how far it fell under the lower of the two levels.
    """
    windows = settled_windows(time, settings, frequency)
    period = 1 / frequency
    dips = []
    for (before, before_start, before_stop), (after, after_start, after_stop) in zip(windows, windows[1:]):
        if (before >= CODES) == (after >= CODES):
            continue
        levels = [tone_amplitude(time, vout, frequency, int(round((stop - start) * frequency)), stop)
                  for start, stop in ((before_start, before_stop), (after_start, after_stop))]
        stops = np.arange(before_stop + period, after_stop + 0.5 * period, period)
        envelope = np.array([tone_amplitude(time, vout, frequency, DIP_CYCLES, stop) for stop in stops])
        if min(levels) <= 0 or envelope.min() <= 0:
            raise FigureError("no output tone beside a range edge")
        dips.append(float(20 * np.log10(min(levels) / envelope.min())))
    if not dips:
        raise FigureError("no pair of settled windows across a range edge")
    return max(dips)


def tran_power_w(windows):
    if not windows:
        raise FigureError("no settled window")
    return max(window.power_w for window in windows)


# Power-down and wake-up

WAKE_SUPPLY_BAND = 0.01
WAKE_LINE_BAND_V = 1e-3
WAKE_FINAL_S = 100e-9
POWERDOWN_WINDOW_S = 50e-9


def reference_edge(time, reference):
    """Time at which the reference current first crosses half of its final value."""
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    final = reference[-1]
    if final <= 0:
        raise FigureError("reference current is not positive at the end of the run")
    above = np.nonzero(reference >= final / 2)[0]
    first = above[0]
    if first == 0:
        raise FigureError("reference current is already on at the start of the run")
    fraction = (final / 2 - reference[first - 1]) / (reference[first] - reference[first - 1])
    return float(time[first - 1] + fraction * (time[first] - time[first - 1]))


def window_mean(time, values, start, stop):
    """Time average over [start, stop] by the trapezoidal rule."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if stop <= start or start < time[0] or stop > time[-1]:
        raise FigureError(f"window {start * 1e9:g} to {stop * 1e9:g} ns is outside the record")
    inside = (time > start) & (time < stop)
    grid = np.concatenate(([start], time[inside], [stop]))
    samples = np.interp(grid, time, values)
    return float(np.trapezoid(samples, grid) / (stop - start))


def settled_value(time, values, final=WAKE_FINAL_S):
    """Mean over the last `final` seconds of the record."""
    return window_mean(time, values, time[-1] - final, time[-1])


def settle_time(time, values, band, start, settled):
    """Time after `start` from which values stay within `band` of `settled`.

    The last sample outside the band is found, and the crossing into the band after it is
    interpolated. A record that never leaves the band settles at `start`.
    """
    time = np.asarray(time, dtype=float)
    error = np.abs(np.asarray(values, dtype=float) - settled)
    after = time >= start
    outside = np.nonzero(after & (error > band))[0]
    if len(outside) == 0:
        return 0.0
    last = outside[-1]
    if last == len(time) - 1:
        raise FigureError("still outside the band at the end of the record")
    fraction = (error[last] - band) / (error[last] - error[last + 1])
    return float(time[last] + fraction * (time[last + 1] - time[last]) - start)


def wake_up_time(time, isupply, lines, edge, supply_band=WAKE_SUPPLY_BAND, line_band=WAKE_LINE_BAND_V):
    """Time from the reference edge until the supply current is within supply_band (relative) and
    every line within line_band of its settled value, for good. lines maps names to waveforms.

    Returns the time and the name of the slowest waveform.
    """
    supply = settled_value(time, isupply)
    if supply <= 0:
        raise FigureError("settled supply current is not positive")
    times = {"supply": settle_time(time, isupply, supply_band * supply, edge, supply)}
    for name, values in lines.items():
        times[name] = settle_time(time, values, line_band, edge, settled_value(time, values))
    slowest = max(times, key=times.get)
    return times[slowest], slowest


def final_drift(time, values, final=WAKE_FINAL_S):
    """Mean of the last window less the mean of the window before it, to show the end is settled."""
    end = time[-1]
    return window_mean(time, values, end - final, end) - window_mean(time, values, end - 2 * final, end - final)


def rail_offset(values, vdd):
    """Largest distance of any line from its nearer rail; values holds one line a row."""
    values = np.atleast_2d(np.asarray(values, dtype=float))
    return float(np.max(np.minimum(np.abs(values), np.abs(values - vdd))))


def powered_down(time, reference, window=POWERDOWN_WINDOW_S):
    """Samples of the last `window` seconds before the reference starts to rise.

    The rise starts at the first sample above 1% of the final reference current.
    """
    time = np.asarray(time, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if len(reference) != len(time):
        raise FigureError("reference and time differ in length")
    rising = np.nonzero(reference > 0.01 * reference[-1])[0]
    if len(rising) == 0 or rising[0] == 0:
        raise FigureError("no stretch with the reference off")
    # The last sample before the rise is left out, because it may sit on the edge's corner.
    stop = time[rising[0] - 1]
    start = stop - window
    if start < time[0]:
        raise FigureError(f"less than {window * 1e9:g} ns powered down before the edge")
    mask = (time >= start) & (time < stop)
    if np.count_nonzero(mask) < 2:
        raise FigureError("fewer than two samples while powered down")
    return mask


# Vector interpolator
#
# A state is (level, phase state k). Level 0 is the top magnitude and each next one is 2 dB lower.
# The benches drive Q 90 deg behind I, so the output of state k lags I by k * 11.25 deg.

VIPS_PHASES = 32
VIPS_LEVELS = 4
VIPS_STEP_DEG = 11.25
VIPS_SIGN = -1
VIPS_TRAN_SETTLE_S = 30e-9
VIPS_TRAN_WINDOW_S = 10e-9

# Drain, gate and source of each polarity quad device
VIPS_QUAD_NODES = ("outp", "outn", "ixp", "ixn", "qxp", "qxn", "i_pos", "i_neg", "q_pos", "q_neg")
VIPS_QUAD_DEVICES = {
    f"{path}_{line}_{side}": (f"out{side if line == 'pos' else other}", f"{path}_{line}", f"{path}x{side}")
    for path in "iq"
    for line in ("pos", "neg")
    for side, other in (("p", "n"), ("n", "p"))
}


def wrap_deg(angle):
    return (np.asarray(angle, dtype=float) + 180.0) % 360.0 - 180.0


def vips_ideal_deg(phase):
    return VIPS_SIGN * VIPS_STEP_DEG * np.asarray(phase, dtype=float)


def centred_deg(angles, axis=0):
    """Angles less their mean along `axis`, for angles that may straddle +-180 deg."""
    angles = np.asarray(angles, dtype=float)
    circular = np.degrees(np.angle(np.sum(np.exp(1j * np.radians(angles)), axis=axis, keepdims=True)))
    deviation = wrap_deg(angles - circular)
    return deviation - np.mean(deviation, axis=axis, keepdims=True)


def vips_read_states(folder):
    """Responses of every state file ac_mM_kKK.dat in the folder: {(level, phase): h}, and the frequencies."""
    folder = Path(folder)
    pattern = re.compile(r"ac_m(\d)_k(\d\d)\.dat")
    paths, states = sorted(folder.glob("ac_m*_k*.dat")), []
    for path in paths:
        match = pattern.fullmatch(path.name)
        if not match:
            raise FigureError(f"{path}: not a state file name")
        level, phase = int(match.group(1)), int(match.group(2))
        if level >= VIPS_LEVELS or phase >= VIPS_PHASES:
            raise FigureError(f"{path}: no such state")
        states.append((level, phase))
    if not paths:
        raise FigureError(f"{folder}: no state files")
    frequency, responses = read_ac_responses(paths)
    return dict(zip(states, responses)), frequency


def complete_levels(h):
    """Levels that hold all 32 phase states."""
    levels = [level for level in range(VIPS_LEVELS)
              if all((level, phase) in h for phase in range(VIPS_PHASES))]
    if not levels:
        raise FigureError("no level holds all 32 phase states")
    return levels


def level_matrix(h, level):
    return np.array([h[level, phase] for phase in range(VIPS_PHASES)])


def vips_phase_errors_deg(h_phases):
    """Each state's phase less its ideal, less their mean; h_phases has shape (32, frequencies)."""
    phases = np.degrees(np.angle(h_phases))
    ideal = vips_ideal_deg(np.arange(len(h_phases)))[:, None]
    return centred_deg(phases - ideal)


def vips_rms_phase_error_deg(h, frequency):
    """RMS phase error over the 32 states of a level; the worst level and in-band point."""
    mask = band_mask(frequency)
    worst = [np.max(np.sqrt(np.mean(vips_phase_errors_deg(level_matrix(h, level)[:, mask]) ** 2, axis=0)))
             for level in complete_levels(h)]
    return float(max(worst))


def vips_rms_gain_error_db(h, frequency):
    """RMS of each state's gain less the mean over the 32 states of a level; the worst level and point."""
    mask = band_mask(frequency)
    worst = []
    for level in complete_levels(h):
        gains = gain_db(level_matrix(h, level)[:, mask])
        worst.append(np.max(np.sqrt(np.mean((gains - np.mean(gains, axis=0)) ** 2, axis=0))))
    return float(max(worst))


def vips_gain_phase_deg(h, frequency):
    """Largest phase difference between the four levels of one phase state; the worst state and point."""
    mask = band_mask(frequency)
    phases = [phase for phase in range(VIPS_PHASES) if all((level, phase) in h for level in range(VIPS_LEVELS))]
    if not phases:
        raise FigureError("no phase state holds all four levels")
    worst = 0.0
    for phase in phases:
        levels = np.array([h[level, phase][mask] for level in range(VIPS_LEVELS)])
        relative = np.degrees(np.angle(levels / levels[0]))
        worst = max(worst, float(np.max(np.max(relative, axis=0) - np.min(relative, axis=0))))
    return worst


def vips_mag_steps_db(h, frequency):
    """Mean gain at 2.44 GHz of each level less the next, over the phase states that both hold."""
    centre = frequency_index(frequency)
    steps = []
    for level in range(VIPS_LEVELS - 1):
        phases = [phase for phase in range(VIPS_PHASES) if (level, phase) in h and (level + 1, phase) in h]
        if not phases:
            raise FigureError(f"levels {level} and {level + 1} share no phase state")
        upper = np.mean([gain_db(h[level, phase][centre]) for phase in phases])
        lower = np.mean([gain_db(h[level + 1, phase][centre]) for phase in phases])
        steps.append(float(upper - lower))
    return steps


def vips_gain_db(h, frequency, level=0):
    """Mean gain over the 32 states of a level at each in-band point; the least."""
    if level not in complete_levels(h):
        raise FigureError(f"level {level} does not hold all 32 phase states")
    mask = band_mask(frequency)
    return float(np.min(np.mean(gain_db(level_matrix(h, level)[:, mask]), axis=0)))


def vips_crosstalk(h_before, h_after, frequency):
    """Change of gain (dB) and phase (deg) of one response, largest in size over the band, as sizes."""
    mask = band_mask(frequency)
    ratio = np.asarray(h_after)[mask] / np.asarray(h_before)[mask]
    return float(np.max(np.abs(gain_db(ratio)))), float(np.max(np.abs(np.degrees(np.angle(ratio)))))


def vips_noise_figure_db(onoise, gains):
    """onoise in V/sqrt(Hz); gains as vout/vemf of each source, whose own noise all counts as input."""
    source = 4 * BOLTZMANN * T0_K * SOURCE_OHM * sum(np.abs(gain) ** 2 for gain in gains)
    if source <= 0:
        raise FigureError("no gain from any source")
    return float(10 * np.log10(1 + onoise ** 2 / source))


def compression_figures(folder, quad_nodes, quad_devices):
    """ip1db, the worst quad device voltage up to it and the level of that voltage, from a p1db run.

    Each input level wrote p1db_N.dat (source emf and output) and quad_N.dat (the quad nodes).
    """
    power_dbm, gains_db = [], []
    for path in level_files(folder, "p1db"):
        time, (emf, out) = read_vectors(path, 2)
        check_time(time, path)
        emf_amplitude = tone_amplitude(time, emf, CENTRE_HZ, P1DB_CYCLES)
        out_amplitude = tone_amplitude(time, out, CENTRE_HZ, P1DB_CYCLES)
        if emf_amplitude == 0:
            raise FigureError(f"{path}: no source tone")
        power_dbm.append(available_power_dbm(emf_amplitude))
        gains_db.append(gain_db(out_amplitude / emf_amplitude))
    ip1db = compression_point_dbm(power_dbm, gains_db)

    level_nodes = []
    for path in level_files(folder, "quad"):
        time, nodes = read_vectors(path, len(quad_nodes))
        check_time(time, path)
        level_nodes.append(dict(zip(quad_nodes, nodes)))
    quad_vmax, quad_level = quad_vmax_to_compression(power_dbm, ip1db, level_nodes, quad_devices)

    return [
        ("ip1db_dbm", ip1db),
        ("quad_vmax_v", quad_vmax),
        ("quad_level_dbm", quad_level),
    ]

def vips_decode_states(vdd, phase_pins, mag_pins):
    """State index (32 * level + phase) of every sample, pins from bit 0 up."""
    threshold = np.asarray(vdd) / 2
    phase = sum((np.asarray(pin) > threshold).astype(int) << bit for bit, pin in enumerate(phase_pins))
    level = sum((np.asarray(pin) > threshold).astype(int) << bit for bit, pin in enumerate(mag_pins))
    return VIPS_PHASES * level + phase


def vips_tran_states(time, vout, vin, vemf, states, frequency=CENTRE_HZ):
    """Gain against the I pins and phase against the I source of every settled state.

    Each state is read over the whole tone cycles of its last 10 ns. A state that follows a code
    edge must have lasted 30 ns before that window; the first starts from its own operating point
    and waits 10 ns for the tone. Returns [(state, gain_db, phase_deg)].
    """
    cycles = int(np.floor(VIPS_TRAN_WINDOW_S * frequency + 1e-6))
    found = []
    for first, last in segments(states):
        wait = TRAN_START_S if first == 0 else VIPS_TRAN_SETTLE_S
        stop = time[last]
        if stop - cycles / frequency < time[first] + wait:
            continue
        start, _ = cycle_window(time, frequency, cycles, stop)
        points = cycles * POINTS_PER_CYCLE
        phasors = []
        for values in (vout, vin, vemf):
            grid, samples = resample(time, values, start, stop, points)
            phasors.append(np.sum(samples * np.exp(-2j * np.pi * frequency * (grid - start))))
        out, pins, emf = phasors
        if abs(pins) == 0 or abs(emf) == 0:
            raise FigureError(f"no I tone in the window of state {int(states[last])}")
        found.append((int(states[last]), float(gain_db(abs(out / pins))), float(np.degrees(np.angle(out / emf)))))
    if not found:
        raise FigureError("no settled state")
    return found


def vips_tran_phase_error_deg(readings):
    """Largest size of a state's phase less its ideal, less the mean over the states read."""
    if len(readings) < 2:
        raise FigureError("fewer than two settled states")
    phases = np.array([state % VIPS_PHASES for state, _, _ in readings])
    measured = np.array([phase for _, _, phase in readings])
    return float(np.max(np.abs(centred_deg(measured - vips_ideal_deg(phases)))))


def mean_power_over_run_w(time, isupply, vdd):
    return window_mean(time, np.asarray(isupply) * np.asarray(vdd), time[0], time[-1])


# post scripts

def post_main(argv, benches, program):
    """Command line of a bench's post script: BENCH [FOLDER], the figures printed as `name = value`.

    The folder defaults to SIGNOFF_DIR. Returns the exit status: 2 for a wrong call, 1 for a figure
    that cannot be read or is not finite.
    """
    if len(argv) not in (2, 3) or argv[1] not in benches:
        print(f"usage: {program} {{{'|'.join(benches)}}} [FOLDER]", file=sys.stderr)
        return 2
    bench = argv[1]
    folder = argv[2] if len(argv) == 3 else os.environ.get("SIGNOFF_DIR")

    try:
        if not folder:
            raise FigureError("no folder given and SIGNOFF_DIR is not set")
        with np.errstate(all="ignore"):
            figures = benches[bench](Path(folder))
        print_figures(figures)
    except FigureError as error:
        print(f"{program} {bench}: {error}", file=sys.stderr)
        return 1
    return 0


def print_figures(figures):
    """Each (name, value) as `name = value`, once every value is known to be finite."""
    for name, value in figures:
        if not np.isfinite(value):
            raise FigureError(f"{name} is not finite")
    for name, value in figures:
        print(f"{name} = {value:.6g}")
