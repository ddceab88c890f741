"""Held-output error, offset and gain of the convert bench."""

import numpy as np

from measure.measure import (
    MeasurementError,
    fit_held,
    frame_averages,
    glitch_area,
    held_outputs,
    read_words,
    read_wrdata,
    word_hold_edges,
)

# a warm-up word taken during the preset, then the judged words
WARMUP = 1
JUDGED = 8

# the selector works a word out in the frame after its capture, so its hold edge
# comes more than one frame later, and preset holds never count
FRAME = 16 / 12.288e6


def analyse(folder):
    """Fit of the judged words' held outputs, with their glitch areas and frame averages, from a run folder."""
    time, (vout, hold, _load) = read_wrdata(folder / "convert_wave.txt", 3)
    words = read_words(folder / "words.log")
    held = held_outputs(time, vout, hold, words, hold.max() / 2, FRAME)
    if len(held) < WARMUP + JUDGED:
        raise MeasurementError(f"{len(held)} held words, {WARMUP + JUDGED} needed")
    codes = [code for code, _ in held[WARMUP:WARMUP + JUDGED]]
    values = [value for _, value in held[WARMUP:WARMUP + JUDGED]]
    previous = [value for _, value in held[WARMUP - 1:WARMUP + JUDGED - 1]]
    result = fit_held(codes, values, previous)

    # glitch of each judged word, from its hold opening to the next hold edge
    edges = word_hold_edges(time, hold, words, hold.max() / 2, FRAME)
    areas = [glitch_area(time, vout, hold, hold.max() / 2, edges[index], edges[index + 1])
             for index in range(WARMUP, WARMUP + JUDGED)]
    for code, area in zip(codes, areas):
        print(f"glitch code {code:4d}  {area * 1e9:+.4f} nV s")
    result["glitch_area_nvs"] = float(np.mean(areas) * 1e9)
    result["glitch_worst_nvs"] = float(areas[int(np.argmax(np.abs(areas)))] * 1e9)
    for code, value, error in zip(codes, values, result["residual_lsb"]):
        print(f"held code {code:4d}  {value:.6f} V  residual {error:+.3f} LSB")

    # each judged word's frame needs the next word's hold edge
    frames = frame_averages(time, vout, hold, words[WARMUP:WARMUP + JUDGED + 1], hold.max() / 2, FRAME)
    if [code for code, _ in frames] != codes:
        raise MeasurementError("frame averages and held outputs name different words")
    return result, codes, values, [mean for _, mean in frames]
