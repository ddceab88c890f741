"""Settling area of the buffer over a word's frame, against the level it starts from and the step it makes.

A large step slews, so its area grows faster than the step, and the slewing depends a little on the level
it starts from: 26.0 ns of area a volt of step for +0.2 V from 0.3 V and 26.3 ns from 0.5 V at tt. The deck
chains its frames through every ordered pair of levels, so each frame starts where the last one settled,
as a conversion's frames do.
"""

import numpy as np

from measure.measure import MeasurementError

LEVELS = tuple(np.round(np.arange(0.30, 0.70 + 1e-9, 0.05), 3))
# a hold moves CH by two thirds of the distance to the nodes, which lie between the references
MOST_STEP = 0.30
FRAME = 16 / 12.288e6
LEAD = 1e-6
EDGE = 1e-9
# the time of a sharp step with the same area as the input's ramp
FRAME_STEP_TIME = EDGE / 2
# the frame's last value is read where the convert bench reads a held output
READ_LEAD = 2e-9
# a buffer that follows its input spans the levels' span within this
FOLLOW_BOUND = 0.02
# Frames to one level end alike and the lead ends where they do, within this: the tail left after a frame
# moves a frame's average by a tenth of it at most. Every model point of make check of commit 5382b30
# ended them within 0.01 uV.
SETTLED_BOUND = 10e-6
# the run goes on this long after the last frame, so that every frame's window lies inside it
STOP_MARGIN = 5e-9


def pairs(levels=LEVELS, most=MOST_STEP):
    """Every ordered pair of distinct levels at most `most` apart, as a chain of level indices.

    The pairs make a directed graph in which each level has as many steps in as out, so one walk
    takes each pair once (Hierholzer).
    """
    left = {i: [j for j in reversed(range(len(levels))) if j != i and abs(levels[j] - levels[i]) <= most + 1e-9]
            for i in range(len(levels))}
    stack, walk = [len(levels) // 2], []
    while stack:
        if left[stack[-1]]:
            stack.append(left[stack[-1]].pop())
        else:
            walk.append(stack.pop())
    return walk[::-1]


def source_points(walk, levels=LEVELS):
    """The input's PWL points: the first level through the lead, then one frame at each level after."""
    points = [(0.0, levels[walk[0]])]
    start = LEAD
    for index in walk[1:]:
        points += [(start, points[-1][1]), (start + EDGE, levels[index])]
        start += FRAME
    points.append((start, points[-1][1]))
    return points


def deck_words(walk, levels=LEVELS):
    """The deck's $FRAMES and $STOP."""
    lines = "".join(f"\n+ {time * 1e9:.3f}n {level:.4f}" for time, level in source_points(walk, levels))
    stop = LEAD + (len(walk) - 1) * FRAME + STOP_MARGIN
    return {"$FRAMES": lines + "\n+ ", "$STOP": f"{np.ceil(stop * 1e9):.0f}n"}


def integral(time, value, start, end):
    inside = (time > start) & (time < end)
    window_time = np.concatenate([[start], time[inside], [end]])
    window_value = np.concatenate([[np.interp(start, time, value)], value[inside], [np.interp(end, time, value)]])
    return float(np.trapezoid(window_value, window_time))


def frame_areas(time, vout, vin, walk, levels=LEVELS):
    """[[start level, step, area], ...] sorted by level and step, the area being that of VOUT less
    its value at the read over the frame."""
    if len(time) < 2 or time[-1] < LEAD + (len(walk) - 1) * FRAME:
        raise MeasurementError("the buffer steps deck stops before its last frame")
    ends = {}
    rows = []
    start = LEAD
    for first, second in zip(walk, walk[1:]):
        begin, end = np.interp([start - EDGE, start + FRAME - READ_LEAD], time, vin)
        if abs(begin - levels[first]) > 1e-3 or abs(end - levels[second]) > 1e-3:
            raise MeasurementError(f"the input of the frame at {start * 1e6:.3f} us is not the chain's step")
        read = float(np.interp(start + FRAME - READ_LEAD, time, vout))
        ends.setdefault(second, []).append(read)
        area = integral(time, vout, start, start + FRAME) - read * FRAME
        rows.append([float(levels[first]), round(float(levels[second] - levels[first]), 6), area])
        start += FRAME

    # each level's frames must end alike, the lead where they do, and the output must follow the input's span
    for index, reads in ends.items():
        if np.ptp(reads) > SETTLED_BOUND:
            raise MeasurementError(f"frames to {levels[index]} V end {np.ptp(reads) * 1e6:.1f} uV apart, not settled")
    lead = float(np.interp(LEAD - READ_LEAD, time, vout))
    if abs(lead - np.mean(ends[walk[0]])) > SETTLED_BOUND:
        raise MeasurementError(f"the lead ends {(lead - np.mean(ends[walk[0]])) * 1e6:+.1f} uV from where the frames "
                               f"to {levels[walk[0]]} V end, not settled")
    outputs = [np.mean(ends[index]) for index in sorted(ends)]
    if not np.all(np.diff(outputs) > 0) or abs((outputs[-1] - outputs[0]) - (levels[-1] - levels[0])) > FOLLOW_BOUND:
        raise MeasurementError("the buffer's output does not follow its input over the levels")
    for level, step, area in rows:
        # a step settles with its area on the other side of the end, at least 5 ns of it
        if not area * step < 0 or abs(area) < 5e-9 * abs(step):
            raise MeasurementError(f"frame from {level} V by {step:+.2f} V has an area of {area:.3g} V s, "
                                   "not a settling")
    return sorted(rows)
