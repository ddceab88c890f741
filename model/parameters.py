"""The model's parameter file, as the block decks write it."""

import json
import math
from pathlib import Path

import numpy as np

NODES = ("n1", "n2")
SWITCHES = ("c1p", "c1n", "c2p", "c2n")

# nets of the core that ch may couple to, by how they move while ch is held
FOLLOWED_NETS = NODES
GATE_NETS = SWITCHES + ("rs", "sh", "shb")
STILL_NETS = ("vrefp", "vrefn", "avdd", "hd", "hdb")

# bounds that only a unit slip or a dead deck leaves
CAPACITANCE_RANGE = (1e-12, 100e-12)
STEP_BOUND = 50e-3
COUPLING_BOUND = 1e-12
CURVE_SPAN = (0.3, 0.7)

# Step tables are fitted with a quadratic by least squares, so five levels leave two degrees of freedom.
# CH reaches neither reference through a few holds, so its table spans less.
STEP_LEVELS = 5
STEP_DEGREE = 2
HOLD_SPAN = (0.35, 0.6)

# Without dummies the charge and reset switches leave a node 5.7 to 7.6 mV short of its reference
# at tt and 70 C.
SPAN_TOLERANCE = 15e-3



class ParameterError(ValueError):
    pass


def number(raw, key, low=-math.inf, high=math.inf):
    value = raw.get(key) if isinstance(raw, dict) else None
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ParameterError(f"{key} is missing or not a number")
    if not math.isfinite(value) or not low <= value <= high:
        raise ParameterError(f"{key} = {value} lies outside {low:g} to {high:g}")
    return float(value)


def table(raw, key, points, value_bound, span=CURVE_SPAN):
    """A [[x, y], ...] table with rising x that covers the span."""
    value = raw.get(key) if isinstance(raw, dict) else None
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not a table of number pairs") from None
    if array.ndim != 2 or array.shape[1] != 2:
        raise ParameterError(f"{key} is missing or not a table of number pairs")
    if len(array) < points:
        raise ParameterError(f"{key} has {len(array)} points, {points} needed")
    if not np.all(np.isfinite(array)):
        raise ParameterError(f"{key} holds values that are not finite")
    if np.any(np.diff(array[:, 0]) <= 0):
        raise ParameterError(f"{key} does not rise in its first column")
    if span is not None and (array[0, 0] > span[0] + SPAN_TOLERANCE or array[-1, 0] < span[1] - SPAN_TOLERANCE):
        raise ParameterError(f"{key} runs from {array[0, 0]:g} to {array[-1, 0]:g}, "
                             f"not over {span[0]} to {span[1]}")
    if np.any(np.abs(array[:, 1]) > value_bound):
        raise ParameterError(f"{key} holds values beyond {value_bound:g}")
    return array


def checked(raw):
    """The parameters with their tables as arrays; ParameterError names the first bad key."""
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file does not hold one object")
    if "refused" in raw:
        raise ParameterError(f"the block decks refused the core: {raw['refused']}")
    params = {}
    if raw.get("view") not in ("extracted", "schematic"):
        raise ParameterError("view is missing or neither extracted nor schematic")
    params["view"] = raw["view"]
    if not isinstance(raw.get("corner"), str) or not raw["corner"]:
        raise ParameterError("corner is missing")
    params["corner"] = raw["corner"]
    params["temp_c"] = number(raw, "temp_c", -55, 150)
    params["vrefp"] = number(raw, "vrefp", 0.5, 1.0)
    params["vrefn"] = number(raw, "vrefn", 0.0, 0.5)
    for key in ("c1_f", "c2_f", "ch_f"):
        params[key] = number(raw, key, *CAPACITANCE_RANGE)
    params["ratio_systematic"] = number(raw, "ratio_systematic", -0.02, 0.02)
    # The ratio deck's shares start from vrefn less the reset step, so the charge and reset steps add up,
    # to -3.3% at tt and 70 C.
    params["share_error"] = number(raw, "share_error", -0.1, 0.1)
    params["coupling_f"] = number(raw, "coupling_f", 0.0, 1e-12)
    params["residue"] = number(raw, "residue", 0.0, 0.1)

    params["junction"] = grouped(raw, "junction", NODES + ("ch",), 5, CAPACITANCE_RANGE[1])
    for name, curve in params["junction"].items():
        if np.any(curve[:, 1] <= 0):
            raise ParameterError(f"junction.{name} holds a capacitance that is not positive")
    params["step"] = grouped(raw, "step", SWITCHES, STEP_LEVELS, STEP_BOUND)
    params["share_step"] = grouped(raw, "share_step", NODES, STEP_LEVELS, STEP_BOUND)
    params["hold_step"] = grouped(raw, "hold_step", ("ch",) + NODES, STEP_LEVELS, STEP_BOUND, span=HOLD_SPAN)
    reset = raw.get("reset_step")
    if not isinstance(reset, dict):
        raise ParameterError("reset_step is missing or not an object")
    params["reset_step"] = {name: number(reset, name, -STEP_BOUND, STEP_BOUND) for name in NODES}

    # charge that the share and hold switches take from the nodes as they close
    params["share_close_shift"] = table(raw, "share_close_shift", 1, STEP_BOUND, span=None)
    params["hold_close_shift"] = table(raw, "hold_close_shift", 1, STEP_BOUND, span=None)
    params["hold_close_step"] = table(raw, "hold_close_step", 2, STEP_BOUND, span=None)

    params["hold_coupling_f"] = couplings(raw, "hold_coupling_f")
    params["avdd_v"] = number(raw, "avdd_v", 1.0, 5.0)

    params["buffer_transfer"] = table(raw, "buffer_transfer", 21, 1.0)
    params["buffer_settle"] = table(raw, "buffer_settle", 2, 2.0, span=None)
    if params["buffer_settle"][0, 0] < 0:
        raise ParameterError("buffer_settle starts before the hold edge")
    params["frame_settle"] = settle_table(raw, "frame_settle")
    params["frame_settle_time"] = number(raw, "frame_settle_time", 0.0, 5e-9)
    params["hold_timing"] = timing_table(raw, "hold_timing")
    params["buffer_noise_uv"] = number(raw, "buffer_noise_uv", 0.0, 1000.0)

    timing = raw.get("timing")
    if not isinstance(timing, dict):
        raise ParameterError("timing is missing or not an object")
    params["timing"] = {
        "clock_hz": number(timing, "clock_hz", 1e6, 1e8),
        "clocks_per_word": number(timing, "clocks_per_word", 16, 16),
    }
    return params


def settle_table(raw, key):
    """[[start level, step, area], ...] with at least two steps at each level, rising, that settle.

    Every level but the ends needs a step each way, and the levels must cover the references' span.
    """
    value = raw.get(key) if isinstance(raw, dict) else None
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not a table of number triples") from None
    if array.ndim != 2 or array.shape[1] != 3 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{key} is missing or not a table of finite number triples")
    levels = np.unique(array[:, 0])
    if len(levels) < 3 or levels[0] > CURVE_SPAN[0] + SPAN_TOLERANCE or levels[-1] < CURVE_SPAN[1] - SPAN_TOLERANCE:
        raise ParameterError(f"{key} starts at {len(levels)} levels, not over {CURVE_SPAN[0]} to {CURVE_SPAN[1]}")
    for index, level in enumerate(levels):
        steps = array[array[:, 0] == level, 1]
        if len(steps) < 2 or np.any(np.diff(steps) <= 0) or np.any(steps == 0):
            raise ParameterError(f"{key} at {level:g} V has fewer than two distinct steps, in order")
        if 0 < index < len(levels) - 1 and not (steps[0] < 0 < steps[-1]):
            raise ParameterError(f"{key} at {level:g} V has no step each way")
    # a settling area lies on the far side of the step's end, and under the frame's length times the step
    if np.any(array[:, 1] * array[:, 2] >= 0) or np.any(np.abs(array[:, 2]) > 2e-6 * np.abs(array[:, 1])):
        raise ParameterError(f"{key} holds an area that is not a settling")
    return array


def timing_table(raw, key):
    """[[CH before, CH after, time], ...] of at least three holds, each a step within 5 ns of the edge."""
    value = raw.get(key) if isinstance(raw, dict) else None
    try:
        array = np.asarray(value, dtype=float)
    except (TypeError, ValueError):
        raise ParameterError(f"{key} is not a table of number triples") from None
    if array.ndim != 2 or array.shape[1] != 3 or len(array) < 3 or not np.all(np.isfinite(array)):
        raise ParameterError(f"{key} is missing or holds fewer than three finite triples")
    if np.any(array[:, 0] == array[:, 1]) or np.any(np.abs(array[:, 2]) > 5e-9):
        raise ParameterError(f"{key} holds a hold that makes no step, or one far from its edge")
    return array


def couplings(raw, key):
    """Capacitance from ch to each net of the core, in farad; nets it does not name couple by nothing."""
    inner = raw.get(key)
    if not isinstance(inner, dict):
        raise ParameterError(f"{key} is missing or not an object")
    known = FOLLOWED_NETS + GATE_NETS + STILL_NETS
    for net in inner:
        if net not in known:
            raise ParameterError(f"{key} names {net}, which is no net of the core that the model knows")
    for net in FOLLOWED_NETS:
        if net not in inner:
            raise ParameterError(f"{key} gives no coupling to {net}")
    return {net: number(inner, net, 0.0, COUPLING_BOUND) for net in inner}


def grouped(raw, key, names, points, value_bound, span=CURVE_SPAN):
    inner = raw.get(key)
    if not isinstance(inner, dict):
        raise ParameterError(f"{key} is missing or not an object")
    curves = {}
    for name in names:
        try:
            curves[name] = table(inner, name, points, value_bound, span)
        except ParameterError as error:
            raise ParameterError(f"{key}.{error}") from None
    return curves


def refusal(raw):
    """The capacitances and the reason of a parameter file whose core the block decks refused."""
    if not isinstance(raw.get("refused"), str) or not raw["refused"]:
        raise ParameterError("refused names no reason")
    if raw.get("view") not in ("extracted", "schematic"):
        raise ParameterError("view is missing or neither extracted nor schematic")
    if not isinstance(raw.get("corner"), str) or not raw["corner"]:
        raise ParameterError("corner is missing")
    params = {"view": raw["view"], "corner": raw["corner"], "temp_c": number(raw, "temp_c", -55, 150)}
    for key in ("c1_f", "c2_f", "ch_f"):
        params[key] = number(raw, key, *CAPACITANCE_RANGE)
    params["refused"] = raw["refused"]
    return params


def loaded(path):
    path = Path(path)
    try:
        raw = json.loads(path.read_text())
    except FileNotFoundError:
        raise ParameterError(f"{path} is missing") from None
    except (OSError, ValueError) as error:
        raise ParameterError(f"{path} is not readable JSON: {error}") from None
    if not isinstance(raw, dict):
        raise ParameterError("the parameter file does not hold one object")
    return raw


def read(path):
    """Checked parameters from a JSON file."""
    return checked(loaded(path))


def read_any(path):
    """Checked parameters, or the capacitances and reason of a refused core."""
    raw = loaded(path)
    return refusal(raw) if "refused" in raw else checked(raw)


def described(params):
    """One line for each parameter, as the model used it."""
    lines = []
    for key, value in params.items():
        if isinstance(value, dict):
            for name, inner in value.items():
                lines.append(f"{key}.{name}: {format_value(inner)}")
        else:
            lines.append(f"{key}: {format_value(value)}")
    return lines


def format_value(value):
    if isinstance(value, np.ndarray):
        return " ".join("(" + ", ".join(f"{x:.6g}" for x in row) + ")" for row in value)
    if isinstance(value, float):
        return f"{value:.6g}"
    return str(value)
