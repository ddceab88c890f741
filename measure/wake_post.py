"""Wake-up time from the power-down release to a settled mid-scale output."""

import numpy as np

from measure.measure import MeasurementError, falling_edges, read_wrdata, rising_edges, run_dir, run_post, settle_time

TOLERANCE = 100e-6
BEFORE_EDGE = 2e-9

# the untrimmed offset stays within this, so a final value beyond it is not a settled mid-scale
MIDSCALE = 0.5
OFFSET_ALLOWANCE = 30e-3


def wake_time(time, vout, pd, hold):
    """Release to the point after which the output stays within TOLERANCE of its final held value.

    The output is judged between hold edges, each interval up to just before the next edge, so the
    update transient of every later mid-scale conversion counts against the held value it settles to.
    """
    releases = falling_edges(time, pd, pd.max() / 2)
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} power-down releases found, 1 expected")
    release = releases[0]
    edges = rising_edges(time, hold, hold.max() / 2)
    edges = edges[edges > release]
    if len(edges) < 2:
        raise MeasurementError("fewer than two hold edges after the release")
    starts = np.concatenate([[release], edges[:-1]])
    ends = edges - BEFORE_EDGE
    held = np.interp(ends, time, vout)
    final = held[-1]
    if abs(final - MIDSCALE) > OFFSET_ALLOWANCE:
        raise MeasurementError(f"final held output {final:.4f} V is not mid-scale")
    outside = np.abs(held - final) > TOLERANCE
    first = np.nonzero(outside)[0][-1] + 1 if outside.any() else 0
    settle = settle_time(time, vout, starts[first], ends[first], final, TOLERANCE)
    wake = starts[first] + settle - release
    later = time >= release + wake
    transient = float(np.max(np.abs(vout[later] - final)))
    return wake, final, transient


def main():
    time, (vout, pd, hold) = read_wrdata(run_dir() / "wake_wave.txt", 3)
    wake, final, transient = wake_time(time, vout, pd, hold)
    print(f"final held output {final:.6f} V")
    print(f"largest update transient after wake-up {transient * 1e6:.1f} uV")
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "wake_post")
