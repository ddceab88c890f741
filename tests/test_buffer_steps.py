import numpy as np
import pytest

from measure.buffer_steps import EDGE, FRAME, LEAD, LEVELS, MOST_STEP, deck_words, frame_areas, pairs, source_points
from measure.measure import MeasurementError

TAU = 20e-9
OFFSET = -1e-3


def waves(walk, tau=TAU, step=0.5e-9):
    """The deck's input and a first-order buffer's output on it, to the deck's stop."""
    points = np.array(source_points(walk))
    time = np.arange(0, float(deck_words(walk)["$STOP"].rstrip("n")) * 1e-9, step)
    vin = np.interp(time, points[:, 0], points[:, 1])
    vout = np.empty_like(vin)
    vout[0] = vin[0] + OFFSET
    decay = 1 - np.exp(-step / tau)
    for index in range(1, len(time)):
        vout[index] = vout[index - 1] + (vin[index] + OFFSET - vout[index - 1]) * decay
    return time, vout, vin


def test_chain_takes_every_pair_once():
    walk = pairs()
    steps = list(zip(walk, walk[1:]))
    assert len(steps) == len(set(steps)) == 66
    expected = {(i, j) for i in range(len(LEVELS)) for j in range(len(LEVELS))
                if i != j and abs(LEVELS[i] - LEVELS[j]) <= MOST_STEP + 1e-9}
    assert set(steps) == expected


def test_deck_words_stop_after_the_last_frame():
    walk = pairs()
    words = deck_words(walk)
    stop = float(words["$STOP"].rstrip("n")) * 1e-9
    assert LEAD + 66 * FRAME < stop < LEAD + 66 * FRAME + 10e-9
    assert words["$FRAMES"].count("\n+ ") == len(source_points(walk)) + 1


def test_first_order_buffer_known_answer():
    # a first-order lag of tau settles a step s with an area of -s tau, started half the ramp late; the
    # sampled filter here lags by half a sample less
    walk = pairs()
    rows = frame_areas(*waves(walk, step=0.5e-9), walk)
    assert len(rows) == 66
    for level, step, area in rows:
        assert level in LEVELS
        assert area == pytest.approx(-step * (TAU - 0.25e-9 + EDGE / 2), rel=1e-3)


def test_dead_buffer_fails():
    walk = pairs()
    time, vout, vin = waves(walk)
    with pytest.raises(MeasurementError, match="does not follow"):
        frame_areas(time, np.full_like(vout, 0.5), vin, walk)


def test_output_ahead_of_its_input_fails():
    walk = pairs()
    time, vout, vin = waves(walk)
    early = np.interp(time + 1.5e-9, time, vin + OFFSET)
    with pytest.raises(MeasurementError, match="not a settling"):
        frame_areas(time, early, vin, walk)


def test_input_other_than_the_chain_fails():
    walk = pairs()
    time, vout, vin = waves(walk)
    with pytest.raises(MeasurementError, match="chain's step"):
        frame_areas(time, vout, vin, walk[::-1])


def test_short_run_fails():
    walk = pairs()
    time, vout, vin = waves(walk)
    keep = time < LEAD + 30 * FRAME
    with pytest.raises(MeasurementError, match="stops before"):
        frame_areas(time[keep], vout[keep], vin[keep], walk)


def test_lead_that_has_not_settled_fails():
    # a buffer still starting up at the first frame: 1 mV short at the end of the lead
    walk = pairs()
    time, vout, vin = waves(walk)
    late = vout - 1e-3 * np.clip(1 - time / (LEAD + 20e-9), 0, 1)
    with pytest.raises(MeasurementError, match="lead ends"):
        frame_areas(time, late, vin, walk)


def test_frames_that_end_apart_fail():
    # a slow tail of 50 uV left at the read after every rise
    walk = pairs()
    time, vout, vin = waves(walk)
    rows = frame_areas(time, vout, vin, walk)
    assert len(rows) == 66
    tail = np.zeros_like(time)
    start = LEAD
    for first, second in zip(walk, walk[1:]):
        inside = (time >= start) & (time < start + FRAME)
        tail[inside] = -50e-6 if LEVELS[second] > LEVELS[first] else 0.0
        start += FRAME
    with pytest.raises(MeasurementError, match="not settled"):
        frame_areas(time, vout + tail, vin, walk)
