"""Settling of the buffer after the two largest hold steps."""

import numpy as np

from measure.measure import MeasurementError, read_wrdata, rising_edges, run_dir, run_post, settle_time, value_at

TOLERANCE = 50e-6
FRAME = 16 / 12.288e6
QUIET = 1.0e-6

# the steps under test are 267 mV
STEP_MIN = 0.2


def measured_edges(edges, end):
    """Hold edges followed by a quiet frame: the steps under test."""
    following = np.append(edges[1:], np.inf)
    chosen = edges[(following - edges > QUIET) & (edges + FRAME <= end)]
    return chosen


def hold_step(time, vout, edge):
    """Output before the hold edge, just before the next one, and the settling time between."""
    final = value_at(time, vout, edge + FRAME - 2e-9)
    before = value_at(time, vout, edge - 2e-9)
    if abs(final - before) < STEP_MIN:
        raise MeasurementError(f"output moves {abs(final - before) * 1e3:.1f} mV at the hold edge, no real step")
    settle = settle_time(time, vout, edge, edge + FRAME - 2e-9, final, TOLERANCE)
    return before, final, settle


def main():
    time, (vout, hold) = read_wrdata(run_dir() / "settle_wave.txt", 2)
    edges = rising_edges(time, hold, hold.max() / 2)
    chosen = measured_edges(edges, time[-1])
    if len(chosen) != 2:
        raise MeasurementError(f"{len(chosen)} measured hold steps found, 2 expected")
    for edge in chosen:
        before, final, settle = hold_step(time, vout, edge)
        print(f"step {before:.4f} V to {final:.4f} V")
        print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "settle_post")
