"""Parameters of the behavioural model, measured by short block decks at the run's corner."""

import json
import math
import os
import re
import subprocess
import sys
from pathlib import Path
from time import monotonic

import numpy as np

from measure.buffer_steps import FRAME_STEP_TIME, deck_words, frame_areas, pairs
from measure.coupling import cell_capacitors, hold_couplings, node_figures
from measure.measure import (VREFN, VREFP, MeasurementError, falling_edges, read_wrdata,
                             rising_edges, run_dir, run_post, value_at)
from model.conversion import step_fits
from model.parameters import (CURVE_SPAN, FOLLOWED_NETS, GATE_NETS, HOLD_SPAN, SPAN_TOLERANCE, STEP_LEVELS,
                              STILL_NETS)

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "model"
CLOCK_HZ = 12.288e6
CLOCKS_PER_WORD = 16

WAVES = ("n1", "n2", "ch", "vout", "vrefp", "vrefn", "avdd",
         "c1p", "c1n", "c2p", "c2n", "sh", "rs", "hd")
GATES = ("c1p", "c1n", "c2p", "c2n", "sh", "rs", "hd")
NODE_SWITCHES = {"n1": ("c1p", "c1n", "sh", "rs", "hd"), "n2": ("c2p", "c2n", "sh", "rs", "hd")}
BOTH_NODES = GATES
CHARGE_SWITCHES = {"c1p": ("n1", "vrefp"), "c1n": ("n1", "vrefn"),
                   "c2p": ("n2", "vrefp"), "c2n": ("n2", "vrefn")}
NODES = {"vn1": "n1", "vn2": "n2", "vch": "ch"}

# a floating node is read this long before the next switch on it starts to close
READ_MARGIN = 2e-9
MIN_WINDOW = 20e-9
# The complement gate of a share or hold dummy moves up to 1.5 ns ahead of the switch's own gate,
# so the charge before a closing is read 3 ns ahead of it, and only after a quiet phase.
BEFORE_CLOSING = 3e-9
QUIET = 10e-9
# gate levels, as a share of avdd, where a switch starts to conduct and is fully on
GATE_LOW = 0.1
GATE_HIGH = 0.9

# bounds of a working circuit
STEP_BOUND = 0.02
CAPACITANCE_RANGE = (1e-12, 100e-12)

# C1, C2 and CH are eight 2 pF units each, and a node outside half to twice that is not this core, so
# the run stops before the step deck's quarter hour
DRAWN_NODE = 16e-12
NODE_SPAN = (0.5, 2.0)
BUFFER_ERROR_BOUND = 0.02
NOISE_RANGE = (0.1e-6, 100e-6)
SUPPLY_TOLERANCE = 0.01

# a hold step smaller than this leaves too little to read the settling from
LEAST_SETTLE_STEP = 0.02
# CH's hold step is timed over this window before and after the hold edge, and within this of it
TIMING_WINDOW = (20e-9, 100e-9)
TIMING_BOUND = 5e-9

# the charge residue is fitted where the distance is between these shares of the step
RESIDUE_FIT = (2e-4, 1e-2)
RESIDUE_LEAST_STEP = 0.25


def number(text, what):
    try:
        value = float(text)
    except ValueError as error:
        raise MeasurementError(f"{what}: unreadable value {text!r}") from error
    if not math.isfinite(value):
        raise MeasurementError(f"{what}: value {text} is not finite")
    return value


# decks

def assemble(deck_text, header, netlist):
    """A block deck with the run's corner header and the core's netlist ahead of its body."""
    lines = deck_text.splitlines()
    if not lines:
        raise MeasurementError("empty deck")
    body = "\n".join(lines[1:]).replace("$ROOT", str(ROOT))
    return f"{lines[0]}\n.include {header}\n.include {netlist}\n{body}\n"


def simulate(name, folder, header, netlist, words=None):
    """Run a block deck, with each of `words` in its text replaced, and return its log."""
    deck = folder / f"{name}.sp"
    text = (DECKS / f"{name}.sp").read_text()
    for word, value in (words or {}).items():
        if word not in text:
            raise MeasurementError(f"{name}.sp has no {word}")
        text = text.replace(word, value)
    deck.write_text(assemble(text, header, netlist))
    start = monotonic()
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    failure = re.search(r"(?im)^.*(error|timestep too small|simulation\(s\) aborted|singular matrix).*$", log)
    if result.returncode != 0 or failure:
        reason = failure.group(0).strip() if failure else f"exit status {result.returncode}"
        raise MeasurementError(f"ngspice on {name}.sp failed: {reason}")
    print(f"{name}_deck_s = {monotonic() - start:.1f}")
    return log


# node capacitance and buffer noise, from the printed logs

def printed_blocks(log, label):
    """Pairs of a label line 'LABEL words' and the 'name = value' lines printed after it."""
    blocks = []
    for line in log.splitlines():
        fields = line.split()
        if fields and fields[0] == label:
            blocks.append((fields[1:], {}))
        elif blocks and len(fields) == 3 and fields[1] == "=":
            blocks[-1][1][fields[0]] = fields[2]
    return blocks


def parse_capacitance(log):
    """Node capacitance and its coupling to ch against node voltage, from the nodes deck's log."""
    curves = {node: [] for node in NODES.values()}
    hold_coupling = {"n1": [], "n2": []}
    for words, values in printed_blocks(log, "capacitance"):
        if len(words) != 2 or words[0] not in NODES:
            raise MeasurementError(f"garbled capacitance label {' '.join(words)!r}")
        node = NODES[words[0]]
        level = number(words[1], f"{node} level")
        if "farad" not in values:
            raise MeasurementError(f"no capacitance printed for {node} at {words[1]} V")
        farad = number(values["farad"], f"{node} capacitance")
        if not CAPACITANCE_RANGE[0] <= farad <= CAPACITANCE_RANGE[1]:
            raise MeasurementError(f"{node} capacitance {farad * 1e12:.3f} pF at {level} V, not a working core")
        curves[node].append((level, farad))
        if node in hold_coupling and "ch_farad" in values:
            hold_coupling[node].append((level, -number(values["ch_farad"], f"{node} coupling to ch")))
    for node, curve in curves.items():
        levels = [level for level, _ in curve]
        if len(curve) < 5:
            raise MeasurementError(f"{node} capacitance at {len(curve)} levels, 5 needed")
        if np.any(np.diff(levels) <= 0) or levels[0] > 0.25 + 1e-9 or levels[-1] < 0.75 - 1e-9:
            raise MeasurementError(f"{node} capacitance levels {levels} do not sweep 0.25 to 0.75 V")
    return curves, hold_coupling


def value_at_level(curve, level):
    levels, values = zip(*curve)
    return float(np.interp(level, levels, values))


def parse_noise(log):
    """Largest in-band output noise of the three held levels, in V rms."""
    blocks = printed_blocks(log, "noise")
    if len(blocks) != 3:
        raise MeasurementError(f"{len(blocks)} noise levels printed, 3 expected")
    worst = 0.0
    for words, values in blocks:
        if "noise_v" not in values:
            raise MeasurementError(f"no noise printed at {' '.join(words)}")
        noise = number(values["noise_v"], "buffer noise")
        if not NOISE_RANGE[0] <= noise <= NOISE_RANGE[1]:
            raise MeasurementError(f"buffer noise {noise * 1e6:.3g} uV, not a working buffer")
        worst = max(worst, noise)
    return worst


def buffer_transfer(path):
    vin, (_, vout) = read_wrdata(path, 2)
    if len(vin) < 21 or vin[0] > 0.25 + 1e-9 or vin[-1] < 0.75 - 1e-9:
        raise MeasurementError(f"buffer transfer has {len(vin)} points from {vin[0]:.3f} to {vin[-1]:.3f} V")
    error = np.max(np.abs(vout - vin))
    if error > BUFFER_ERROR_BOUND:
        raise MeasurementError(f"buffer output {error * 1e3:.1f} mV off its input, not a working buffer")
    if np.any(np.diff(vout) <= 0):
        raise MeasurementError("buffer transfer does not rise")
    return [[float(x), float(y)] for x, y in zip(vin, vout)]


# switch events of the transient

class Waves:
    """The transient's saved nodes, with the switch gates' closing and opening times."""

    def __init__(self, time, values, vdd):
        self.time = time
        self.wave = dict(zip(WAVES, values))
        self.avdd = float(self.wave["avdd"][-1])
        if abs(self.avdd - vdd) > SUPPLY_TOLERANCE * vdd:
            raise MeasurementError(f"avdd ends at {self.avdd:.3f} V, the run's supply is {vdd} V")
        for node in ("n1", "n2"):
            if np.ptp(self.wave[node]) < (VREFP - VREFN) * 0.75:
                raise MeasurementError(f"{node} spans {np.ptp(self.wave[node]) * 1e3:.1f} mV, no switching")
        self.closing, self.opening, self.release = {}, {}, {}
        for gate in GATES:
            wave = self.wave[gate]
            if wave.max() < GATE_HIGH * self.avdd or wave.min() > GATE_LOW * self.avdd:
                raise MeasurementError(f"gate {gate} swings {wave.min():.2f} to {wave.max():.2f} V, not to avdd")
            closing = rising_edges(time, wave, GATE_LOW * self.avdd)
            opening = falling_edges(time, wave, GATE_LOW * self.avdd)
            if len(closing) == 0 or len(closing) != len(opening) or np.any(opening <= closing):
                raise MeasurementError(f"gate {gate} closes {len(closing)} times and opens {len(opening)} times")
            releases = falling_edges(time, wave, GATE_HIGH * self.avdd)
            release = []
            for start, end in zip(closing, opening):
                inside = releases[(releases > start) & (releases < end)]
                if len(inside) == 0:
                    raise MeasurementError(f"gate {gate} closes at {start * 1e9:.1f} ns without reaching avdd")
                release.append(inside[-1])
            self.closing[gate], self.opening[gate], self.release[gate] = closing, opening, np.array(release)

    def at(self, name, when):
        return value_at(self.time, self.wave[name], when)

    def closed(self, gate, when):
        return bool(np.any((self.closing[gate] < when) & (self.opening[gate] > when)))

    def quiet_before(self, closing):
        """Whether no switch opened in the last QUIET before a closing."""
        return not any(np.any((edges > closing - QUIET) & (edges < closing)) for edges in self.opening.values())

    def next_closing(self, switches, after):
        later = [edge for gate in switches for edge in self.closing[gate] if edge > after]
        return min(later) if later else self.time[-1] + READ_MARGIN

    def floating_read(self, switches, opened):
        """Read time on a floating node, or None where the next switch closes too soon."""
        end = self.next_closing(switches, opened) - READ_MARGIN
        return end if end - opened >= MIN_WINDOW else None


def merged(points, spacing=0.01):
    """Sort [v, dv] points by v and average those closer than spacing."""
    points = sorted(points)
    groups = []
    for level, step in points:
        if groups and level - groups[-1][-1][0] < spacing:
            groups[-1].append((level, step))
        else:
            groups.append([(level, step)])
    return [[float(np.mean([p[0] for p in group])), float(np.mean([p[1] for p in group]))] for group in groups]


def check_step(step, what):
    if abs(step) > STEP_BOUND:
        raise MeasurementError(f"{what} is {step * 1e3:.2f} mV, the switch does not settle to its level")
    return step


def together(waves, gate, closing):
    """Whether another charge switch closed with this one.

    A conversion charges one node in a phi1. Another switch on the same reference line changes
    the settling and the step, and another gate's wiring couples into the node.
    """
    others = [other for other in CHARGE_SWITCHES if other != gate]
    return any(np.any(np.abs(waves.closing[other] - closing) < 5e-9) for other in others)


def charge_steps(waves):
    steps = {}
    for gate, (node, reference) in CHARGE_SWITCHES.items():
        points = []
        for closing, opening in zip(waves.closing[gate], waves.opening[gate]):
            read = waves.floating_read(BOTH_NODES, opening)
            if read is None or together(waves, gate, closing):
                continue
            before = waves.at(node, closing - 1e-9)
            step = waves.at(node, read) - waves.at(reference, read)
            points.append((before, check_step(step, f"{gate} step from {before:.3f} V")))
        steps[gate] = spread(merged(points), f"{gate} step", CURVE_SPAN)
    return steps


def spread(points, what, span):
    """A table's points, where they cover the span at enough levels for the model's fit."""
    levels = [level for level, _ in points]
    if len(points) < STEP_LEVELS or levels[0] > span[0] + SPAN_TOLERANCE or levels[-1] < span[1] - SPAN_TOLERANCE:
        raise MeasurementError(f"{what} read at {len(points)} levels {np.round(levels, 3).tolist()}, "
                               f"{STEP_LEVELS} from {span[0]} to {span[1]} V needed")
    return points


def charge_curve(curve):
    """Charge against voltage from a capacitance curve, held at its end values outside it."""
    levels = np.linspace(-0.5, 1.5, 2001)
    capacitance = np.interp(levels, *zip(*curve))
    charge = np.concatenate([[0.0], np.cumsum((capacitance[1:] + capacitance[:-1]) / 2 * np.diff(levels))])
    return levels, charge


def conserved_level(curves, voltages):
    """The common voltage that keeps the nodes' total charge, with each node's own C(V)."""
    tables = [charge_curve(curve) for curve in curves]
    total = sum(np.interp(voltage, levels, charge) for (levels, charge), voltage in zip(tables, voltages))
    low, high = -0.5, 1.5
    for _ in range(60):
        middle = (low + high) / 2
        if sum(np.interp(middle, levels, charge) for levels, charge in tables) < total:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def share_events(waves, curves):
    """Share openings outside the hold, with the shared voltage, its charge-conserving value and the read time."""
    events = []
    for closing, release, opening in zip(waves.closing["sh"], waves.release["sh"], waves.opening["sh"]):
        if waves.closed("hd", release):
            continue
        before = [waves.at(node, closing - BEFORE_CLOSING) for node in ("n1", "n2")]
        events.append({"closing": closing, "clean": waves.quiet_before(closing),
                       "shared": (waves.at("n1", release - 1e-9) + waves.at("n2", release - 1e-9)) / 2,
                       "conserved": conserved_level([curves["n1"], curves["n2"]], before),
                       "read": waves.floating_read(BOTH_NODES, opening)})
    return events


def opening_steps(waves, events, level, nodes, span):
    """Each node's step when the switch opens, against the level before it: "shared" or "held"."""
    points = {node: [] for node in nodes}
    for event in events:
        if event["read"] is None:
            continue
        for node in points:
            step = waves.at(node, event["read"]) - event[level]
            points[node].append((event[level], check_step(step, f"{level} step on {node}")))
    return {node: spread(merged(values), f"{level} step on {node}", span) for node, values in points.items()}


def closing_shifts(events, what):
    """Shared or held voltage less its charge-conserving value, against the latter.

    The switches' channels form from the nodes' charge at the closing and return it at the
    held voltage, so this shift follows the voltages before the closing as well.
    """
    points = [(event["conserved"], check_step(event[what] - event["conserved"], f"{what} voltage shift"))
              for event in events if event["clean"]]
    if not points:
        raise MeasurementError(f"no {what} voltage after a quiet phase to compare")
    return merged(points)


def hold_close_steps(events):
    """Held voltage less its charge-conserving value, against the step that the hold makes on CH."""
    points = [(event["conserved"] - event["ch_before"],
               check_step(event["held"] - event["conserved"], "held voltage shift"))
              for event in events if event["clean"]]
    if len(points) < 2:
        raise MeasurementError(f"{len(points)} clean holds, 2 needed for the shift against the step")
    return merged(points, spacing=1e-3)


def last_switch(waves, node, before):
    """The charge or reset switch that last closed on node before a time."""
    latest, name = -1.0, None
    for gate in NODE_SWITCHES[node]:
        if gate in ("sh", "hd"):
            continue
        earlier = waves.closing[gate][waves.closing[gate] < before]
        if len(earlier) and earlier[-1] > latest:
            latest, name = earlier[-1], gate
    return name


def ratio_and_share_error(waves, events):
    """C1/C2 - 1 and the role-independent share error from one share with each role after a reset."""
    levels = {}
    for event in events:
        roles = (last_switch(waves, "n1", event["closing"]), last_switch(waves, "n2", event["closing"]))
        role = {("c1p", "rs"): "c1", ("rs", "c2p"): "c2"}.get(roles)
        if role is None or role in levels or event["read"] is None:
            continue
        mean = (waves.at("n1", event["read"]) + waves.at("n2", event["read"])) / 2
        levels[role] = mean - waves.at("vrefn", event["read"])
    if set(levels) != {"c1", "c2"}:
        raise MeasurementError(f"shares after a reset with each role: found {sorted(levels)}, c1 and c2 needed")
    for role, level in levels.items():
        if abs(level / (VREFP - VREFN) - 0.5) > 0.05:
            raise MeasurementError(f"share with {role} charged gives {level * 1e3:.2f} mV above vrefn")
    ratio = levels["c1"] / levels["c2"] - 1
    share_error = (levels["c1"] + levels["c2"]) / (VREFP - VREFN) - 1
    return ratio, share_error


def reset_steps(waves):
    steps = {"n1": [], "n2": []}
    for opening in waves.opening["rs"]:
        read = waves.floating_read(BOTH_NODES, opening)
        if read is None:
            continue
        for node in steps:
            step = waves.at(node, read) - waves.at("vrefn", read)
            steps[node].append(check_step(step, f"reset step on {node}"))
    if not steps["n1"]:
        raise MeasurementError("no reset step read")
    return {node: float(np.mean(values)) for node, values in steps.items()}


def holds(waves, curves):
    """Each hold with its edge, opening, held voltage and the read time after it opens.

    held is ch just before the opening, and conserved the level that the charge of the three
    nodes before the closing gives.
    """
    events = []
    edges = rising_edges(waves.time, waves.wave["hd"], waves.avdd / 2)
    for closing, release, opening in zip(waves.closing["hd"], waves.release["hd"], waves.opening["hd"]):
        before = [waves.at(node, closing - BEFORE_CLOSING) for node in ("n1", "n2", "ch")]
        events.append({"edge": edges[edges > closing][0], "clean": waves.quiet_before(closing),
                       "before": waves.at("vout", closing - 1e-9), "ch_before": before[2],
                       "held": waves.at("ch", release - 1e-9), "release": release, "opening": opening,
                       "conserved": conserved_level([curves["n1"], curves["n2"], curves["ch"]], before),
                       "read": waves.floating_read(BOTH_NODES, opening)})
    return events


def buffer_settle(waves, events):
    """Buffer settling on the largest hold step that has a hold after it."""
    if len(events) < 2:
        raise MeasurementError(f"{len(events)} holds, 2 needed")
    index = max(range(len(events) - 1), key=lambda i: abs(events[i]["held"] - events[i]["before"]))
    edge, next_edge = events[index]["edge"], events[index + 1]["edge"]
    for event in events:
        if abs(event["before"] - waves.at("ch", event["edge"] - 1e-9)) > BUFFER_ERROR_BOUND:
            raise MeasurementError(f"vout {event['before']:.4f} V is not following ch before the hold edge")
    end = next_edge - 2e-9
    final = waves.at("vout", end)
    start = waves.at("vout", edge)
    if abs(start - final) < 0.1:
        raise MeasurementError(f"largest hold step is {abs(start - final) * 1e3:.1f} mV, no real step")
    offsets = np.concatenate([np.arange(0, 200e-9, 1e-9), np.arange(200e-9, end - edge, 5e-9), [end - edge]])
    fraction = (np.interp(edge + offsets, waves.time, waves.wave["vout"]) - final) / (start - final)
    opening = events[index]["opening"]
    if abs(fraction[np.searchsorted(offsets, opening - edge)]) > 0.05:
        raise MeasurementError("vout has not followed the hold step when the hold opens")
    return [[float(t), float(f)] for t, f in zip(offsets, fraction)]


def hold_timing(waves, events):
    """When CH makes each hold's step, against the hold edge: [[CH before, CH after, time], ...].

    The time is that of a sharp step with the same area, read from 20 ns before the edge to 100 ns
    after it. The hold switch starts to conduct as its gate passes the lower side's level, so the time
    moves with both levels, by 0.3 ns over the span at ff_hot.
    """
    points = []
    for event in events:
        edge = event["edge"]
        start, end = edge - TIMING_WINDOW[0], edge + TIMING_WINDOW[1]
        if not event["clean"] or end > event["release"]:
            continue
        before, after = waves.at("ch", start), waves.at("ch", end)
        if abs(after - before) < LEAST_SETTLE_STEP:
            continue
        inside = (waves.time > start) & (waves.time < end)
        window_time = np.concatenate([[start], waves.time[inside], [end]])
        window_ch = np.concatenate([[before], waves.wave["ch"][inside], [after]])
        time = start + np.trapezoid(window_ch - after, window_time) / (before - after) - edge
        if not -TIMING_BOUND <= time <= TIMING_BOUND:
            raise MeasurementError(f"ch makes the hold step from {before:.3f} V {time * 1e9:+.2f} ns from the hold "
                                   "edge, not a switch turning on at it")
        points.append([float(before), float(after), float(time)])
    if len(points) < 3:
        raise MeasurementError(f"hold timing read at {len(points)} holds, 3 needed")
    return points


def residue(waves):
    """Largest share of a charge step left at the end of phi1, extrapolated from the settling tail."""
    worst = None
    for gate, (node, reference) in CHARGE_SWITCHES.items():
        target = VREFP if reference == "vrefp" else VREFN
        ends = falling_edges(waves.time, waves.wave[gate], waves.avdd / 2)
        for closing, release, end in zip(waves.closing[gate], waves.release[gate], ends):
            start = abs(waves.at(node, closing - 1e-9) - target)
            if start < RESIDUE_LEAST_STEP:
                continue
            if together(waves, gate, closing):
                continue
            inside = (waves.time > closing) & (waves.time < release)
            time = waves.time[inside] - closing
            distance = np.abs(waves.wave[node][inside] - target) / start

            # the fit stops where the distance first reaches the low end, because the falling
            # gate's feedthrough moves the node again late in phi1
            below = np.nonzero(distance < RESIDUE_FIT[0])[0]
            if len(below) == 0:
                raise MeasurementError(f"{gate} never settles within {RESIDUE_FIT[0]:g} of its step in phi1")
            fit = np.arange(len(distance)) < below[0]
            fit &= distance < RESIDUE_FIT[1]
            if fit.sum() < 5:
                raise MeasurementError(f"{gate} settling tail has {fit.sum()} points to fit, 5 needed")
            slope, intercept = np.polyfit(time[fit], np.log(distance[fit]), 1)
            if slope >= 0:
                raise MeasurementError(f"{gate} does not settle toward {reference}")
            left = math.exp(intercept + slope * (end - closing))
            worst = left if worst is None else max(worst, left)
    if worst is None:
        raise MeasurementError(f"no charge step of {RESIDUE_LEAST_STEP} V or more")
    return worst


def transient_parameters(path, vdd, curves):
    time, values = read_wrdata(path, len(WAVES))
    waves = Waves(time, values, vdd)
    shares = share_events(waves, curves)
    ratio, share_error = ratio_and_share_error(waves, shares)
    hold_events = holds(waves, curves)
    settle = buffer_settle(waves, hold_events)
    return {
        "avdd_v": waves.avdd,
        "ratio_systematic": ratio,
        "share_error": share_error,
        "residue": residue(waves),
        "step": charge_steps(waves),
        "share_step": opening_steps(waves, shares, "shared", ("n1", "n2"), CURVE_SPAN),
        "reset_step": reset_steps(waves),
        "hold_step": opening_steps(waves, hold_events, "held", ("ch", "n1", "n2"), HOLD_SPAN),
        "share_close_shift": closing_shifts(shares, "shared"),
        "hold_close_shift": closing_shifts(hold_events, "held"),
        "hold_close_step": hold_close_steps(hold_events),
        "buffer_settle": settle,
        "hold_timing": hold_timing(waves, hold_events),
    }


# the run

def core_view(netlist):
    """Extracted or schematic core, with the C1 to C2 coupling and CH's couplings that the extraction gives."""
    capacitors = cell_capacitors(Path(netlist).read_text().splitlines())
    quiet = dict.fromkeys(("n1", "n2", "vrefp", "vrefn", "hd", "hdb"), 0.0)
    if not capacitors:
        return "schematic", 0.0, quiet, "schematic core: no extracted capacitance, so coupling_f and hold_coupling_f are 0"
    coupling, _, _ = node_figures(capacitors)
    couplings = {**quiet, **hold_couplings(capacitors)}
    known = FOLLOWED_NETS + GATE_NETS + STILL_NETS
    unknown = sorted(net for net in couplings if net not in known)
    if unknown:
        raise MeasurementError(f"ch couples to {', '.join(unknown)}, which the model can't move")
    return "extracted", coupling, couplings, None


def check_drawn(curves):
    for node, curve in curves.items():
        farad = value_at_level(curve, 0.5)
        if not NODE_SPAN[0] * DRAWN_NODE <= farad <= NODE_SPAN[1] * DRAWN_NODE:
            raise MeasurementError(f"{node} is {farad * 1e12:.2f} pF at 0.5 V, not the drawn "
                                   f"{DRAWN_NODE * 1e12:.0f} pF")


def check_hold_coupling(measured, extracted):
    """The nodes deck must see at least the extracted coupling from each node to CH."""
    for node in FOLLOWED_NETS:
        seen = value_at_level(measured[node], 0.5) if measured[node] else 0.0
        if seen < 0.95 * extracted[node] - 0.01e-15:
            raise MeasurementError(f"the nodes deck sees {seen * 1e15:.3f} fF from {node} to ch, "
                                   f"the extraction gives {extracted[node] * 1e15:.3f} fF")


def fit_figures(parameters):
    return {f"{group}_{name}_fit_rms_uv": fit.rms * 1e6 for (group, name), fit in step_fits(parameters).items()}


def environment():
    names = ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER", "SIGNOFF_TEMP", "SIGNOFF_VDD")
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise MeasurementError(f"not set: {', '.join(missing)}")
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not Path(os.environ[name]).is_file():
            raise MeasurementError(f"{name} does not name a file")
    return {name: os.environ[name] for name in names}


def figures(parameters):
    return {
        "ch_coupling_ff": sum(parameters["hold_coupling_f"].values()) * 1e15,
        "c1_pf": parameters["c1_f"] * 1e12,
        "c2_pf": parameters["c2_f"] * 1e12,
        "ch_pf": parameters["ch_f"] * 1e12,
        "ratio_systematic_pct": parameters["ratio_systematic"] * 100,
        "share_error_pct": parameters["share_error"] * 100,
        "residue": parameters["residue"],
        "reset_step_uv": np.mean(list(parameters["reset_step"].values())) * 1e6,
        "hold_step_uv": value_at_level(parameters["hold_step"]["ch"], 0.5) * 1e6,
        "buffer_noise_uv": parameters["buffer_noise_uv"],
    }


def read_buffer_steps(folder):
    time, (vout, vin) = read_wrdata(folder / "buffer_steps_wave.txt", 2)
    return time, vout, vin


def refuse(folder, view, env, curves, reason):
    """A parameter file with the capacitances alone, for a core whose steps the model would not read.

    The step deck takes a quarter of an hour and its tables assume the drawn nodes, so it is not run;
    the model then gives only the figures that the capacitances set.
    """
    capacitance = {f"{node}_f": value_at_level(curves[name], 0.5) for node, name in
                   (("c1", "n1"), ("c2", "n2"), ("ch", "ch"))}
    parameters = {"view": view, "corner": env["SIGNOFF_CORNER"], "temp_c": number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
                  **capacitance, "refused": f"{reason}; the step deck was not run"}
    (folder / "model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, farad in capacitance.items():
        print(f"{name[:-2]}_pf = {farad * 1e12:.6g}")
    print(f"model_params: {parameters['refused']}", file=sys.stderr)


def main():
    env = environment()
    folder = run_dir()
    header, netlist = env["SIGNOFF_HEADER"], env["SIGNOFF_NETLIST"]
    view, coupling, couplings, note = core_view(netlist)

    # The model takes the nodes' C(V) from a copy of the netlist with the extractor's zero-area and
    # lumped junctions mended, as the nodes bench does. The steps, read on the netlist as extracted,
    # and the convert bench's comparison use the curves of the netlist as extracted.
    # CH's curve comes from the netlist as extracted, because the nodes deck loads CH with the buffer.
    from measure.nodes_bench import mended, node_curves
    text, zero, lumped = mended(Path(netlist).read_text())
    mended_netlist = folder / "netlist_mended.spice"
    mended_netlist.write_text(text)
    print(f"zero_area_fingers = {zero}")
    print(f"lumped_junctions = {lumped}")
    extracted_curves, hold_coupling = parse_capacitance(simulate("nodes", folder, header, netlist))
    try:
        check_drawn(extracted_curves)
    except MeasurementError as error:
        refuse(folder, view, env, extracted_curves, str(error))
        return
    curves = {**extracted_curves, **node_curves(folder, "nodes_mended", header, str(mended_netlist))}
    check_hold_coupling(hold_coupling, couplings)
    transfer = buffer_transfer(folder / "transfer.txt")
    noise = parse_noise(simulate("noise", folder, header, netlist))
    walk = pairs()
    simulate("buffer_steps", folder, header, netlist, deck_words(walk))
    frame_settle = frame_areas(*read_buffer_steps(folder), walk)
    simulate("steps", folder, header, netlist)
    transient = transient_parameters(folder / "steps_wave.txt", float(env["SIGNOFF_VDD"]), extracted_curves)

    parameters = {
        "view": view,
        "corner": env["SIGNOFF_CORNER"],
        "temp_c": number(env["SIGNOFF_TEMP"], "SIGNOFF_TEMP"),
        "vrefp": VREFP,
        "vrefn": VREFN,
        "c1_f": value_at_level(curves["n1"], 0.5),
        "c2_f": value_at_level(curves["n2"], 0.5),
        "ch_f": value_at_level(curves["ch"], 0.5),
        "coupling_f": coupling,
        "junction": {node: [[level, farad] for level, farad in curve] for node, curve in curves.items()},
        "as_extracted": {
            "c1_f": value_at_level(extracted_curves["n1"], 0.5),
            "c2_f": value_at_level(extracted_curves["n2"], 0.5),
            "ch_f": value_at_level(extracted_curves["ch"], 0.5),
            "junction": {node: [[level, farad] for level, farad in curve]
                         for node, curve in extracted_curves.items()},
        },
        "hold_coupling_f": couplings,
        "buffer_transfer": transfer,
        "buffer_noise_uv": noise * 1e6,
        "frame_settle": frame_settle,
        "frame_settle_time": FRAME_STEP_TIME,
        "timing": {"clock_hz": CLOCK_HZ, "clocks_per_word": CLOCKS_PER_WORD},
        **transient,
    }
    if note:
        parameters["notes"] = [note]
    (folder / "model_params.json").write_text(json.dumps(parameters, indent=1) + "\n")
    for name, value in {**figures(parameters), **fit_figures(parameters)}.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    run_post(main, "model_params")
