import math
import re

import numpy as np
import pytest

from measure import model_params
from measure.measure import MeasurementError
from measure.model_params import (WAVES, assemble, buffer_transfer, check_hold_coupling, core_view,
                                  hold_close_steps, parse_capacitance, parse_noise, spread, transient_parameters)

PERIOD = 1 / 12.288e6
STEP = 0.25e-9
VDD = 3.3
C1, C2, CH = 16.016e-12, 16e-12, 16e-12
TAU = 3e-9
BUFFER_TAU = 15e-9
BUFFER_OFFSET = -2e-4
RESET_STEP = -2.0e-3
SHARE_STEP = {"n1": 4e-5, "n2": 7e-5}
HOLD_STEP = {"ch": 1.2e-4, "n1": 3e-5, "n2": 5e-5}
REFERENCE = {"c1p": ("n1", 0.7), "c1n": ("n1", 0.3), "c2p": ("n2", 0.7), "c2n": ("n2", 0.3)}

# phi1 requests, share and hold of each clock, as the step deck has them
SEQUENCE = {
    0: ["rs"], 1: ["c1n"], 2: ["c1p", "sh"], 4: ["c1n"], 5: ["c2n"], 6: ["sh"], 8: ["rs"], 9: ["c2n"],
    10: ["c2p", "sh"], 12: ["c1p"], 13: ["c2p"], 14: ["sh"], 16: ["c1p"], 17: ["c2p"], 18: ["c1n"], 19: ["c2n"],
    20: ["hd"], 21: ["hd"], 22: ["hd"], 24: ["c1p"], 25: ["c2p"],
    26: ["hd"], 27: ["hd"], 28: ["hd"], 29: ["sh"], 31: ["c1p"], 32: ["c2p"],
    33: ["hd"], 34: ["hd"], 35: ["hd"], 37: ["c1n"], 38: ["c2n"],
    39: ["hd"], 40: ["hd"], 41: ["hd"], 42: ["sh"], 44: ["c1n"], 45: ["c2n"],
    46: ["hd"], 47: ["hd"], 48: ["hd"], 50: ["c1p"], 51: ["c2p"],
}
CLOCKS = 53
CURVES = {"n1": [(0.25, C1), (0.75, C1)], "n2": [(0.25, C2), (0.75, C2)], "ch": [(0.25, CH), (0.75, CH)]}
QUIET = dict.fromkeys(("n1", "n2", "vrefp", "vrefn", "hd", "hdb"), 0.0)


def charge_step(gate, before):
    return {"c1p": -1.0e-3 + 5e-4 * (before - 0.5), "c1n": -1.8e-3,
            "c2p": -0.95e-3, "c2n": -1.7e-3 - 3e-4 * (before - 0.5)}[gate]


def intervals():
    """Closed intervals of each gate, with 1 ns edges."""
    spans = {gate: [] for gate in ("c1p", "c1n", "c2p", "c2n", "sh", "rs", "hd")}
    for clock, gates in SEQUENCE.items():
        start = clock * PERIOD
        for gate in gates:
            if gate == "sh":
                spans[gate].append([start + 42e-9, start + 78e-9])
            elif gate == "hd":
                if spans["hd"] and abs(spans["hd"][-1][1] - start) < 5e-9:
                    spans["hd"][-1][1] = start + 78e-9
                    spans["sh"][-1][1] = start + 78e-9
                else:
                    spans["hd"].append([start + 2e-9, start + 78e-9])
                    spans["sh"].append([start + 2e-9, start + 78e-9])
            else:
                spans[gate].append([start + 2e-9, start + 38e-9])
    return spans


def gate_wave(time, spans, vdd):
    wave = np.zeros_like(time)
    for rise, fall in spans:
        wave = np.maximum(wave, vdd * np.clip(np.minimum((time - rise) / 1e-9, (fall + 1e-9 - time) / 1e-9), 0, 1))
    return wave


def synthetic(vdd=VDD):
    """Waveforms of an ideal core with known steps, on the transient deck's columns."""
    time = np.arange(0, CLOCKS * PERIOD, STEP)
    spans = intervals()
    gates = {gate: gate_wave(time, values, vdd) for gate, values in spans.items()}
    events = sorted((span[0] + 0.1e-9, span[1] + 0.9e-9, gate) for gate, values in spans.items()
                    for span in values if not (gate == "sh" and any(abs(span[0] - h[0]) < 1e-12 for h in spans["hd"])))
    level = {"n1": 0.0, "n2": 0.0, "ch": 0.18}
    nodes = {name: np.zeros_like(time) for name in level}
    cursor = dict.fromkeys(level, 0)

    def settle(names, closing, first, last, target, tau):
        elapsed = time[first:last] - closing
        for name in names:
            nodes[name][cursor[name]:first] = level[name]
            nodes[name][first:last] = target + (level[name] - target) * np.exp(-elapsed / tau)
            cursor[name] = last

    for closing, opening, gate in events:
        first = np.searchsorted(time, closing)
        last = np.searchsorted(time, opening)
        if gate in REFERENCE:
            node, target = REFERENCE[gate]
            before = level[node]
            settle([node], closing, first, last, target, TAU)
            level[node] = target + charge_step(gate, before)
        elif gate == "rs":
            settle(["n1", "n2"], closing, first, last, 0.3, TAU)
            level["n1"] = level["n2"] = 0.3 + RESET_STEP
        elif gate == "sh":
            shared = (C1 * level["n1"] + C2 * level["n2"]) / (C1 + C2)
            settle(["n1", "n2"], closing, first, last, shared, 1e-9)
            for name in ("n1", "n2"):
                level[name] = shared + SHARE_STEP[name]
        else:
            held = (C1 * level["n1"] + C2 * level["n2"] + CH * level["ch"]) / (C1 + C2 + CH)
            settle(["n1", "n2", "ch"], closing, first, last, held, 1e-9)
            for name in nodes:
                level[name] = held + HOLD_STEP[name]
    for name in nodes:
        nodes[name][cursor[name]:] = level[name]

    vout = np.empty_like(time)
    vout[0] = nodes["ch"][0] + BUFFER_OFFSET
    decay = 1 - math.exp(-STEP / BUFFER_TAU)
    for index in range(1, len(time)):
        vout[index] = vout[index - 1] + (nodes["ch"][index] + BUFFER_OFFSET - vout[index - 1]) * decay

    columns = {"n1": nodes["n1"], "n2": nodes["n2"], "ch": nodes["ch"], "vout": vout,
               "vrefp": np.full_like(time, 0.7), "vrefn": np.full_like(time, 0.3),
               "avdd": np.full_like(time, vdd), **gates}
    return time, columns


def write_waves(path, time, columns):
    table = np.column_stack([item for name in WAVES for item in (time, columns[name])])
    np.savetxt(path, table)
    return path


@pytest.fixture(scope="module")
def waves():
    return synthetic()


@pytest.fixture(scope="module")
def parameters(waves, tmp_path_factory):
    path = write_waves(tmp_path_factory.mktemp("steps") / "steps_wave.txt", *waves)
    return transient_parameters(path, VDD, CURVES)


def interpolated(points, level):
    levels, values = zip(*points)
    return float(np.interp(level, levels, values))


def test_charge_steps_known(parameters):
    for gate in REFERENCE:
        points = parameters["step"][gate]
        assert len(points) >= 5
        for level in (0.3, 0.5, 0.7):
            assert interpolated(points, level) == pytest.approx(charge_step(gate, level), abs=2e-6)


def test_steps_keep_their_sign_and_slope(parameters):
    c1p = parameters["step"]["c1p"]
    c2n = parameters["step"]["c2n"]
    assert c1p[-1][1] > c1p[0][1]
    assert c2n[-1][1] < c2n[0][1]


def test_reset_share_and_hold_steps(parameters):
    assert parameters["reset_step"]["n1"] == pytest.approx(RESET_STEP, abs=1e-7)
    assert parameters["reset_step"]["n2"] == pytest.approx(RESET_STEP, abs=1e-7)
    for node, step in SHARE_STEP.items():
        assert all(value == pytest.approx(step, abs=1e-7) for _, value in parameters["share_step"][node])
    for node, step in HOLD_STEP.items():
        points = parameters["hold_step"][node]
        assert len(points) == 5
        assert all(value == pytest.approx(step, abs=1e-7) for _, value in points)

    # the ideal core loses no charge when a switch closes
    for key in ("share_close_shift", "hold_close_shift", "hold_close_step"):
        assert all(abs(value) < 1e-7 for _, value in parameters[key])
    assert len(parameters["hold_close_step"]) >= 2
    assert len(parameters["share_step"]["n1"]) == 5


def test_step_tables_need_five_levels_over_the_span():
    points = [(level, -1e-3) for level in (0.29, 0.4, 0.5, 0.6, 0.69)]
    assert spread(points, "c1p step", (0.3, 0.7)) == points
    with pytest.raises(MeasurementError, match="4 levels"):
        spread(points[:2] + points[3:], "c1p step", (0.3, 0.7))
    with pytest.raises(MeasurementError, match="5 from 0.3 to 0.7"):
        spread([(level + 0.05, step) for level, step in points], "c1p step", (0.3, 0.7))


def test_hold_close_steps_known_answer():
    events = [{"clean": True, "ch_before": 0.5, "conserved": 0.6, "held": 0.6 - 150e-6},
              {"clean": True, "ch_before": 0.6, "conserved": 0.4, "held": 0.4 - 250e-6},
              {"clean": False, "ch_before": 0.4, "conserved": 0.45, "held": 0.45 + 1e-3}]
    assert hold_close_steps(events) == [[pytest.approx(-0.2), pytest.approx(-250e-6)],
                                        [pytest.approx(0.1), pytest.approx(-150e-6)]]
    with pytest.raises(MeasurementError):
        hold_close_steps(events[:1] + events[2:])


def test_ratio_and_share_error_known(parameters):
    # each charged node was charged to vrefn once after the reset, the other one left at the reset
    reset = 0.3 + RESET_STEP
    charged = {gate: 0.3 + charge_step(gate, reset) for gate in ("c1n", "c2n")}
    with_c1 = (C1 * (0.7 + charge_step("c1p", charged["c1n"])) + C2 * reset) / (C1 + C2) + sum(SHARE_STEP.values()) / 2 - 0.3
    with_c2 = (C2 * (0.7 + charge_step("c2p", charged["c2n"])) + C1 * reset) / (C1 + C2) + sum(SHARE_STEP.values()) / 2 - 0.3
    assert parameters["ratio_systematic"] == pytest.approx(with_c1 / with_c2 - 1, abs=1e-7)
    assert parameters["ratio_systematic"] > 5e-4
    assert parameters["share_error"] == pytest.approx((with_c1 + with_c2) / 0.4 - 1, abs=1e-7)


def test_residue_known(parameters):
    # closing at the 10% point of the rise, end of phi1 at the 50% point of the fall
    expected = math.exp(-(36e-9 + 1e-9 - 0.1e-9 - 0.5e-9) / TAU)
    assert parameters["residue"] == pytest.approx(expected, rel=0.02)


def test_settling_known(parameters):
    # the buffer has settled long before the opening
    settle = np.array(parameters["buffer_settle"])
    assert settle[0, 1] == pytest.approx(1, abs=0.01)
    assert settle[-1, 1] == pytest.approx(0, abs=1e-9)

    # the largest step is the second hold's, from the lowest level to the fourth
    levels = [level for level, _ in parameters["hold_step"]["ch"]]
    distance = levels[3] - (levels[0] + HOLD_STEP["ch"])
    at = 30e-9
    expected = (distance * math.exp(-at / BUFFER_TAU) - HOLD_STEP["ch"]) / (distance - HOLD_STEP["ch"])
    assert np.interp(at, settle[:, 0], settle[:, 1]) == pytest.approx(expected, abs=0.01)


def test_conserved_level_with_junction_curvature():
    # C = C0 (1 - k v), so Q = C0 (v - k v^2 / 2) from 0 V
    c0, k = 16e-12, 0.25
    curve = [(v, c0 * (1 - k * v)) for v in np.linspace(0.25, 0.75, 11)]
    level = model_params.conserved_level([curve, curve], [0.7, 0.3])
    charge = 2 * c0 * (0.5 - k * (0.7 ** 2 + 0.3 ** 2) / 4)
    expected = (1 - math.sqrt(1 - 2 * k * charge / (2 * c0))) / k
    assert level == pytest.approx(expected, abs=2e-7)
    assert level < 0.5 - 4e-4
    assert model_params.conserved_level([curve, curve, curve], [0.5, 0.5, 0.5]) == pytest.approx(0.5, abs=1e-9)


def changed(tmp_path, waves, **columns):
    time, values = waves
    return write_waves(tmp_path / "steps_wave.txt", time, {**values, **columns})


def test_flat_node_fails(tmp_path, waves):
    path = changed(tmp_path, waves, n1=np.full_like(waves[0], 0.5))
    with pytest.raises(MeasurementError, match="no switching"):
        transient_parameters(path, VDD, CURVES)


def test_dead_hold_gate_fails(tmp_path, waves):
    path = changed(tmp_path, waves, hd=np.zeros_like(waves[0]))
    with pytest.raises(MeasurementError, match="gate hd"):
        transient_parameters(path, VDD, CURVES)


def test_wrong_supply_fails(tmp_path, waves):
    path = changed(tmp_path, waves, avdd=np.full_like(waves[0], 2.97))
    with pytest.raises(MeasurementError, match="avdd"):
        transient_parameters(path, VDD, CURVES)


def test_dead_buffer_fails(tmp_path, waves):
    path = changed(tmp_path, waves, vout=np.zeros_like(waves[0]))
    with pytest.raises(MeasurementError, match="not following"):
        transient_parameters(path, VDD, CURVES)


def test_wrong_reference_level_fails(tmp_path, waves):
    path = changed(tmp_path, waves, vrefp=np.full_like(waves[0], 0.65))
    with pytest.raises(MeasurementError, match="step"):
        transient_parameters(path, VDD, CURVES)


def test_missing_and_garbled_waves_fail(tmp_path, waves):
    with pytest.raises(MeasurementError, match="missing"):
        transient_parameters(tmp_path / "absent.txt", VDD, CURVES)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("time n1\n0 0.3\n")
    with pytest.raises(MeasurementError):
        transient_parameters(garbled, VDD, CURVES)
    values = dict(waves[1])
    values["n2"] = values["n2"].copy()
    values["n2"][100] = np.nan
    with pytest.raises(MeasurementError, match="not finite"):
        transient_parameters(write_waves(tmp_path / "nan.txt", waves[0], values), VDD, CURVES)


# printed logs

def capacitance_log(levels=(0.25, 0.3, 0.4, 0.5, 0.6, 0.7, 0.75), farad="{:.9e}", skip=None):
    lines = ["Doing analysis at TEMP = 25.000000"]
    for source, base in (("vn1", 16.6e-12), ("vn2", 16.59e-12), ("vch", 17.2e-12)):
        for level in levels:
            lines.append(f"capacitance {source} {level}")
            if (source, level) == skip:
                continue
            value = base * (1 - 0.01 * (level - 0.5))
            lines.append(f"farad = {farad.format(value)}")
            lines.append(f"ch_farad = {-2.5e-15:.9e}")
    return "\n".join(lines) + "\n"


def test_capacitance_known():
    curves, coupling = parse_capacitance(capacitance_log())
    assert model_params.value_at_level(curves["n1"], 0.5) == pytest.approx(16.6e-12)
    assert model_params.value_at_level(curves["ch"], 0.5) == pytest.approx(17.2e-12)
    assert curves["n2"][0] == pytest.approx((0.25, 16.59e-12 * 1.0025))
    assert curves["n1"][0][1] > curves["n1"][-1][1]
    assert model_params.value_at_level(coupling["n1"], 0.5) == pytest.approx(2.5e-15)


def test_capacitance_faults_fail():
    with pytest.raises(MeasurementError, match="no capacitance printed"):
        parse_capacitance(capacitance_log(skip=("vn2", 0.5)))
    with pytest.raises(MeasurementError, match="5 needed"):
        parse_capacitance(capacitance_log(levels=(0.25, 0.5, 0.75)))
    with pytest.raises(MeasurementError, match="not a working core"):
        parse_capacitance(capacitance_log(farad="{:.3e}").replace("e-11", "e-14"))
    with pytest.raises(MeasurementError, match="unreadable"):
        parse_capacitance(capacitance_log().replace("farad = 1.6", "farad = x1.6", 1))
    with pytest.raises(MeasurementError, match="garbled"):
        parse_capacitance(capacitance_log().replace("capacitance vn1 0.3", "capacitance vn3 0.3"))
    with pytest.raises(MeasurementError, match="not finite"):
        parse_capacitance(re.sub(r"farad = \S+", "farad = nan", capacitance_log(), count=1))
    with pytest.raises(MeasurementError, match="at 0 levels"):
        parse_capacitance("")


def noise_log(values=(3.12e-6, 3.16e-6, 3.14e-6)):
    return "".join(f"noise at {level}\nnoise_v = {value:.9e}\n" for level, value in zip((0.3, 0.5, 0.7), values))


def test_noise_takes_the_worst_level():
    assert parse_noise(noise_log()) == pytest.approx(3.16e-6)
    assert parse_noise(noise_log((3.2e-6, 3.1e-6, 3.0e-6))) == pytest.approx(3.2e-6)


def test_noise_faults_fail():
    with pytest.raises(MeasurementError, match="3 expected"):
        parse_noise(noise_log()[: noise_log().index("noise at 0.7")])
    with pytest.raises(MeasurementError, match="no noise printed"):
        parse_noise(noise_log().replace("noise_v", "onoise", 1))
    with pytest.raises(MeasurementError, match="not a working buffer"):
        parse_noise(noise_log((0.0, 3.1e-6, 3.1e-6)))
    with pytest.raises(MeasurementError, match="not finite"):
        parse_noise(noise_log().replace("3.160000000e-06", "inf"))


def write_transfer(path, vin, vout):
    np.savetxt(path, np.column_stack([vin, vin, vin, vout]))
    return path


def test_buffer_transfer_known(tmp_path):
    vin = np.linspace(0.25, 0.75, 51)
    transfer = buffer_transfer(write_transfer(tmp_path / "t.txt", vin, vin - 2e-4 + 1e-3 * (vin - 0.5) ** 2))
    assert len(transfer) == 51
    assert transfer[25] == pytest.approx([0.5, 0.5 - 2e-4])


def test_buffer_transfer_faults_fail(tmp_path):
    vin = np.linspace(0.25, 0.75, 51)
    with pytest.raises(MeasurementError, match="not a working buffer"):
        buffer_transfer(write_transfer(tmp_path / "dead.txt", vin, np.zeros_like(vin)))
    with pytest.raises(MeasurementError, match="points"):
        buffer_transfer(write_transfer(tmp_path / "short.txt", vin[:10], vin[:10]))
    with pytest.raises(MeasurementError, match="does not rise"):
        dip = vin.copy()
        dip[20] = dip[21] + 1e-4
        buffer_transfer(write_transfer(tmp_path / "dip.txt", vin, dip))
    with pytest.raises(MeasurementError, match="missing"):
        buffer_transfer(tmp_path / "absent.txt")


def test_assemble_puts_corner_and_core_first():
    text = assemble("title line\n.include $ROOT/design/hulda_buf.spice\nr1 a 0 1k\n", "/run/header.spice", "/run/cells.spice")
    lines = text.splitlines()
    assert lines[:3] == ["title line", ".include /run/header.spice", ".include /run/cells.spice"]
    assert lines[3] == f".include {model_params.ROOT}/design/hulda_buf.spice"


def test_core_view(tmp_path):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(".subckt hulda_core vrefp vrefn ch\nxc1a n1 vss cap_cmim w=36.5u l=36.5u\n.ends\n")
    view, coupling, couplings, note = core_view(schematic)
    assert (view, coupling) == ("schematic", 0.0)
    assert couplings == QUIET and "schematic" in note
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt hulda_core vrefp vrefn ch\nCw0 n1 n2 0.5f\nCw1 n1 vss 3f\nCw2 n2 ch 1f\n"
                         "Cw3 ch hd 0.2f\nCw4 ch vss 5f\n.ends\n")
    view, coupling, couplings, note = core_view(extracted)
    assert view == "extracted" and note is None
    assert coupling == pytest.approx(0.5e-15)
    assert couplings == {**QUIET, "n2": pytest.approx(1e-15), "hd": pytest.approx(0.2e-15)}


def test_core_view_fails_on_a_net_the_model_cannot_move(tmp_path):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(".subckt hulda_core vrefp vrefn ch\nCw0 n1 n2 0.5f\nCw1 ch a_12_34# 0.1f\n.ends\n")
    with pytest.raises(MeasurementError, match="a_12_34#"):
        core_view(extracted)


def test_nodes_deck_must_see_the_extracted_coupling():
    measured = {"n1": [(0.25, 1.0e-15), (0.75, 1.0e-15)], "n2": [(0.25, 0.3e-15), (0.75, 0.3e-15)]}
    check_hold_coupling(measured, {**QUIET, "n1": 1.0e-15, "n2": 0.3e-15})
    with pytest.raises(MeasurementError, match="n2"):
        check_hold_coupling(measured, {**QUIET, "n1": 1.0e-15, "n2": 0.6e-15})


def test_hold_timing_known(parameters):
    # ch follows the nodes through 1 ns from the gate's 10% point, 0.4 ns before the hold edge
    timing = parameters["hold_timing"]
    assert len(timing) >= 3
    assert min(after - before for before, after, _ in timing) < -0.1
    assert max(after - before for before, after, _ in timing) > 0.1
    for _, _, time in timing:
        assert time == pytest.approx(1e-9 - 0.4e-9, abs=0.02e-9)


def test_hold_timing_of_a_dead_switch_fails(tmp_path, waves):
    # ch that jumps 10 ns after the hold edge is no switch turning on at it
    time, values = waves
    late = np.interp(time - 10e-9, time, values["ch"])
    with pytest.raises(MeasurementError, match="not a switch"):
        transient_parameters(write_waves(tmp_path / "late.txt", time, {**values, "ch": late}), VDD, CURVES)


def test_a_node_far_from_its_drawn_capacitance_stops_the_run():
    from measure.model_params import check_drawn

    good = {"n1": [(0.3, 16.9e-12), (0.5, 16.9e-12)], "ch": [(0.3, 17.1e-12), (0.5, 17.1e-12)]}
    check_drawn(good)
    with pytest.raises(MeasurementError):
        check_drawn({**good, "ch": [(0.3, 2.3e-12), (0.5, 2.3e-12)]})
    with pytest.raises(MeasurementError):
        check_drawn({**good, "n1": [(0.3, 40e-12), (0.5, 40e-12)]})
