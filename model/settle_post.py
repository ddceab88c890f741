"""Settling of the buffer after the two largest hold steps."""

import numpy as np

from model.measure import MeasurementError, read_wrdata, rising_edges, run_dir, run_post, settle_time, value_at

TOLERANCE = 50e-6
FRAME = 16 / 12.288e6
QUIET = 1.0e-6


def measured_edges(edges, end):
    """Hold edges followed by a quiet frame: the steps under test."""
    following = np.append(edges[1:], np.inf)
    chosen = edges[(following - edges > QUIET) & (edges + FRAME <= end)]
    return chosen


def main():
    time, (vout, hold) = read_wrdata(run_dir() / "settle_wave.txt", 2)
    edges = rising_edges(time, hold, hold.max() / 2)
    chosen = measured_edges(edges, time[-1])
    if len(chosen) != 2:
        raise MeasurementError(f"{len(chosen)} measured hold steps found, 2 expected")
    for edge in chosen:
        final = value_at(time, vout, edge + FRAME - 2e-9)
        before = value_at(time, vout, edge - 2e-9)
        settle = settle_time(time, vout, edge, edge + FRAME - 2e-9, final, TOLERANCE)
        print(f"step {before:.4f} V to {final:.4f} V")
        print(f"settle_us = {settle * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "settle_post")
