"""Figure arithmetic of the interpolator core's design bench."""

from pathlib import Path

import numpy as np

from model import figures as fig
from model.figures import FigureError

TOP_WEIGHT = 0.9
LEVELS = 32
TABLE_WEIGHTS = tuple(round(0.05 * i, 2) for i in range(20))
CORNERS = ("tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot")


# split curve

def read_split(path):
    """Gate differences and DC weights of one split sweep, checked to rise together from zero."""
    difference, (weight,) = fig.read_vectors(path, 1)
    if len(difference) < 3:
        raise FigureError(f"{path}: fewer than three points")
    if abs(difference[0]) > 1e-9:
        raise FigureError(f"{path}: sweep does not start at zero")
    if np.any(np.diff(difference) <= 0) or np.any(np.diff(weight) <= 0):
        raise FigureError(f"{path}: gate difference and weight do not both rise")
    return difference, weight


def signal_weight(difference, weight, signal):
    """Signal split of each gate difference, scaled so that the DC split's top weight keeps its gate difference.

    The taps are placed on these, so that the levels' signal currents, not their DC currents, stand
    in the ratios of the state table.
    """
    signal = np.asarray(signal, dtype=float)
    if signal.shape != np.shape(difference) or not np.all(np.isfinite(signal)):
        raise FigureError("signal split does not match the split sweep")
    if np.any(np.diff(signal) <= 0):
        raise FigureError("signal split does not rise with the gate difference")
    top = np.interp(split_difference(difference, weight, [TOP_WEIGHT])[0], difference, signal)
    return TOP_WEIGHT * (signal - signal[0]) / (top - signal[0])


def read_signal_split(path, signal_path):
    """Gate differences and signal weights of one split sweep, from its DC and signal splits."""
    difference, weight = read_split(path)
    signal_difference, (signal,) = fig.read_vectors(signal_path, 1)
    if len(signal_difference) != len(difference) or np.any(np.abs(signal_difference - difference) > 1e-9):
        raise FigureError(f"{signal_path}: gate differences differ from {path}")
    return difference, signal_weight(difference, weight, signal)


def split_difference(difference, weight, targets):
    """Gate difference for each target weight, interpolated on the split curve."""
    targets = np.asarray(targets, dtype=float)
    if np.any(targets < weight[0] - 1e-9) or np.any(targets > weight[-1]):
        raise FigureError(f"target weight outside the swept {weight[0]:.3f} to {weight[-1]:.3f}")
    return np.interp(targets, weight, difference)


def split_table(curves):
    """Rows of weight, the difference at each corner, then their mean; curves maps corner to (difference, weight)."""
    missing = [corner for corner in CORNERS if corner not in curves]
    if missing:
        raise FigureError(f"no split curve at {', '.join(missing)}")
    columns = [split_difference(*curves[corner], TABLE_WEIGHTS) for corner in CORNERS]
    table = np.column_stack([TABLE_WEIGHTS] + columns + [np.mean(columns, axis=0)])
    return table


def split_table_text(table):
    lines = ["# weight " + " ".join(CORNERS) + " mean"]
    for row in table:
        lines.append(f"{row[0]:.2f} " + " ".join(f"{value:.5f}" for value in row[1:]))
    return "\n".join(lines) + "\n"


# small-signal figures

def read_levels(folder):
    """Responses of the 32 weight levels, shape (levels, frequencies), and their frequencies."""
    paths = fig.level_files(folder, "ac")
    if len(paths) != LEVELS:
        raise FigureError(f"{folder}: {len(paths)} ac_N.dat files, expected {LEVELS}")
    frequency, h = fig.read_ac_responses(paths)
    return np.array(h), frequency


def gain_phase_deg(h_levels, frequency):
    """Largest phase spread over the levels at one frequency, and that frequency."""
    mask = fig.band_mask(frequency)
    # against level 0, so that no phase wraps between levels
    relative = np.degrees(np.angle(h_levels[:, mask] / h_levels[0, mask]))
    spread = np.max(relative, axis=0) - np.min(relative, axis=0)
    worst = int(np.argmax(spread))
    return float(spread[worst]), float(frequency[mask][worst])


def state_gain_phase_deg(h_levels, frequency):
    """Largest phase spread over the four magnitudes of one state j (levels j, 8 + j, 16 + j, 24 + j)."""
    mask = fig.band_mask(frequency)
    by_state = h_levels[:, mask].reshape(4, 8, -1)
    relative = np.degrees(np.angle(by_state / by_state[0]))
    spread = np.max(relative, axis=0) - np.min(relative, axis=0)
    return float(np.max(spread))


def worst_signed(values):
    values = np.asarray(values, dtype=float)
    return float(values[np.argmax(np.abs(values))])


def crosstalk(h_alone, h_with, frequency):
    """Change of gain (dB) and phase (deg) from h_alone to h_with, each the largest over the band."""
    mask = fig.band_mask(frequency)
    ratio = h_with[mask] / h_alone[mask]
    return worst_signed(20 * np.log10(np.abs(ratio))), worst_signed(np.degrees(np.angle(ratio)))


def state_crosstalk(h_alone, h_top, h_diagonal, frequency):
    """Change of the I path from the axis state to the diagonal state at the top magnitude.

    The shared output's admittance is a + b w^2 + c w^4 in each path's weight, so over the states
    of one magnitude only c moves it. With Q at the top weight A and at A/sqrt(2), that change is
    twice the log ratio at A/sqrt(2) less the log ratio at A, in dB and deg, the largest over the band.
    """
    mask = fig.band_mask(frequency)
    top = np.log(h_top[mask] / h_alone[mask])
    diagonal = np.log(h_diagonal[mask] / h_alone[mask])
    change = 2 * diagonal - top
    return worst_signed(change.real * 20 / np.log(10)), worst_signed(np.degrees(change.imag))


def read_crosstalk(folder):
    """Frequencies and the I path's response with Q at zero, at the top weight and at the diagonal weight."""
    return fig.read_ac_responses([Path(folder) / f"crosstalk_{index}.dat" for index in range(3)])


def bench_figures(folder):
    folder = Path(folder)
    h, frequency = read_levels(folder)
    centre = fig.frequency_index(frequency)
    phase_spread, phase_frequency = gain_phase_deg(h, frequency)

    crosstalk_frequency, (alone, with_q, diagonal) = read_crosstalk(folder)
    crosstalk_db, crosstalk_deg = crosstalk(alone, with_q, crosstalk_frequency)
    state_db, state_deg = state_crosstalk(alone, with_q, diagonal, crosstalk_frequency)

    difference, weight = read_split(folder / "split.dat")
    top_difference = split_difference(difference, weight, [TOP_WEIGHT])[0]

    wide_frequency, wide_h = fig.read_ac_response(folder / "ac_wide.dat")
    mask = fig.band_mask(frequency)
    return [
        ("top_difference_v", float(top_difference)),
        ("gain_db", float(np.min(fig.gain_db(h[0, mask])))),
        ("phase_deg", float(np.degrees(np.angle(h[0, centre])))),
        ("gain_phase_deg", phase_spread),
        ("gain_phase_ghz", phase_frequency / 1e9),
        ("state_gain_phase_deg", state_gain_phase_deg(h, frequency)),
        ("crosstalk_db", crosstalk_db),
        ("crosstalk_deg", crosstalk_deg),
        ("state_crosstalk_db", state_db),
        ("state_crosstalk_deg", state_deg),
        ("resonance_ghz", fig.resonance_frequency(wide_frequency, wide_h) / 1e9),
    ]
