"""Measurements on whole-circuit and block waveforms."""

import os
import sys
from pathlib import Path

import numpy as np

VREFP = 0.7
VREFN = 0.3
CODES = 4096
LSB = (VREFP - VREFN) / CODES

# CH against C1 + C2 + CH is 1/3, and an output this far off is broken rather than untrimmed
MEMORY_RANGE = (0.2, 0.5)
GAIN_BOUND = 0.05

# an output this far outside the references is broken rather than offset
LEVEL_MARGIN = 0.05


class MeasurementError(RuntimeError):
    pass


def run_post(main, name):
    """Run a post script's main, turning a measurement error into a message and exit status 1."""
    try:
        main()
    except MeasurementError as error:
        print(f"{name}: {error}", file=sys.stderr)
        sys.exit(1)


def run_dir():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise MeasurementError("SIGNOFF_DIR is not set")
    return Path(folder)


def read_wrdata(path, columns):
    """Read an ngspice wrdata file of `columns` vectors into time and value arrays."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise MeasurementError(f"{path} is not a wrdata table: {error}") from error
    if data.shape[1] != 2 * columns or data.shape[0] < 2:
        raise MeasurementError(f"{path} has {data.shape[1]} columns, {2 * columns} expected")
    if not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path} holds values that are not finite")
    time = data[:, 0]
    if np.any(np.diff(time) <= 0):
        raise MeasurementError(f"{path} has time that does not increase")
    return time, [data[:, 2 * i + 1] for i in range(columns)]


def read_words(path):
    """Read the capture log of the cosim wrapper: time in ns and code per line."""
    path = Path(path)
    if not path.is_file():
        raise MeasurementError(f"{path} is missing")
    words = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        if len(fields) != 2:
            raise MeasurementError(f"{path}:{number}: expected time and code, got {line!r}")
        try:
            time_ns, code = float(fields[0]), int(fields[1])
        except ValueError as error:
            raise MeasurementError(f"{path}:{number}: {error}") from error
        if not 0 <= code < CODES:
            raise MeasurementError(f"{path}:{number}: code {code} out of range")
        words.append((time_ns * 1e-9, code))
    if not words:
        raise MeasurementError(f"{path} holds no words")
    return words


def rising_edges(time, value, threshold):
    """Times where value crosses threshold upward, linearly interpolated."""
    above = value >= threshold
    index = np.nonzero(~above[:-1] & above[1:])[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def falling_edges(time, value, threshold):
    return rising_edges(time, -value, -threshold)


def value_at(time, value, when):
    if when < time[0] or when > time[-1]:
        raise MeasurementError(f"{when:.4g} s lies outside the run")
    return float(np.interp(when, time, value))


def settle_time(time, value, start, end, final, tolerance):
    """Time from start until value stays within tolerance of final up to end."""
    if not time[0] <= start < end <= time[-1]:
        raise MeasurementError("settling window lies outside the run")
    window = (time >= start) & (time <= end)
    outside = np.abs(value[window] - final) > tolerance
    if not outside.any():
        return 0.0
    window_time = time[window]
    last = np.nonzero(outside)[0][-1]
    if last == len(window_time) - 1:
        raise MeasurementError("value never settles inside the window")
    return float(window_time[last + 1] - start)


def word_hold_edges(time, hold, words, hold_threshold, delay):
    """Hold edge of each captured word, the first one later than its capture plus `delay`."""
    edges = rising_edges(time, hold, hold_threshold)
    own_edges = []
    for captured, _ in words:
        following = edges[edges > captured + delay]
        if len(following) == 0:
            break
        own_edges.append(following[0])
    if np.any(np.diff(own_edges) <= 0):
        raise MeasurementError("two words share one hold edge")
    return own_edges


def held_outputs(time, vout, hold, words, hold_threshold, delay):
    """Held output of each captured word, read just before the hold edge of the next word."""
    own_edges = word_hold_edges(time, hold, words, hold_threshold, delay)
    held = []
    for (_, code), next_edge in zip(words, own_edges[1:]):
        held.append((code, value_at(time, vout, next_edge - 2e-9)))
    return held


def glitch_area(time, vout, hold, hold_threshold, edge, next_edge, moved=None):
    """Area of the output against its held value, from the hold opening to the next hold edge.

    The held value is the one read just before the next edge, so a pedestal left by the
    opening counts in the held value and the transient around it counts here. A move of the
    output that is counted apart, given as moved, is taken out first.
    """
    openings = falling_edges(time, hold, hold_threshold)
    openings = openings[(openings > edge) & (openings < next_edge)]
    if len(openings) != 1:
        raise MeasurementError(f"{len(openings)} hold openings between two hold edges, 1 expected")
    end = next_edge - 2e-9
    lag = vout if moved is None else vout - moved
    held = value_at(time, lag, end)
    inside = (time > openings[0]) & (time < end)
    window_time = np.concatenate([[openings[0]], time[inside], [end]])
    window_lag = np.concatenate([[value_at(time, lag, openings[0])], lag[inside], [held]])
    return float(np.trapezoid(window_lag - held, window_time))


def frame_averages(time, vout, hold, words, hold_threshold, delay):
    """Mean output of each captured word from its hold edge to the next one, which the audio band sees."""
    own_edges = word_hold_edges(time, hold, words, hold_threshold, delay)
    averages = []
    for (_, code), edge, next_edge in zip(words, own_edges, own_edges[1:]):
        if edge < time[0] or next_edge > time[-1]:
            raise MeasurementError(f"frame of code {code} lies outside the run")
        inside = (time > edge) & (time < next_edge)
        window_time = np.concatenate([[edge], time[inside], [next_edge]])
        window_vout = np.concatenate([[value_at(time, vout, edge)], vout[inside], [value_at(time, vout, next_edge)]])
        mean = float(np.trapezoid(window_vout, window_time) / (next_edge - edge))
        if not VREFN - LEVEL_MARGIN <= mean <= VREFP + LEVEL_MARGIN:
            raise MeasurementError(f"frame of code {code} averages {mean:.4f} V, outside the reference span")
        averages.append((code, mean))
    if len(averages) < 2 or np.ptp([mean for _, mean in averages]) < (VREFP - VREFN) / 4:
        raise MeasurementError("frame averages do not follow the words, no conversion")
    return averages


def fit_held(codes, held, previous):
    """Fit y(n) = slope code(n) + intercept + memory y(n-1) and return the static transfer."""
    codes = np.asarray(codes, dtype=float)
    held = np.asarray(held, dtype=float)
    previous = np.asarray(previous, dtype=float)
    if len(codes) < 4 or not len(codes) == len(held) == len(previous):
        raise MeasurementError("the fit needs at least four held words")
    if np.ptp(held) < (VREFP - VREFN) / 2:
        raise MeasurementError(f"held outputs span {np.ptp(held) * 1e3:.1f} mV, no real step")
    matrix = np.column_stack([codes, np.ones_like(codes), previous])
    solution, *_ = np.linalg.lstsq(matrix, held, rcond=None)
    slope, intercept, memory = solution
    residual = held - matrix @ solution
    static_slope = slope / (1 - memory)
    static_intercept = intercept / (1 - memory)
    midscale = static_intercept + static_slope * CODES / 2
    if not MEMORY_RANGE[0] <= memory <= MEMORY_RANGE[1]:
        raise MeasurementError(f"fitted hold memory {memory:.3f} outside {MEMORY_RANGE}")
    if abs(static_slope / LSB - 1) > GAIN_BOUND:
        raise MeasurementError(f"fitted gain {static_slope / LSB:.3f} of the ideal, not a working output")
    return {
        "held_error_lsb": float(np.max(np.abs(residual)) / LSB),
        "offset_mv": float((midscale - (VREFN + VREFP) / 2) * 1e3),
        "gain_error_pct": float((static_slope / LSB - 1) * 100),
        "hold_memory": float(memory),
        "residual_lsb": residual / LSB,
    }
