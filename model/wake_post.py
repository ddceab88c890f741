"""Wake-up time from the power-down release to a settled mid-scale output."""

import numpy as np

from model.measure import MeasurementError, falling_edges, read_wrdata, run_dir, run_post, settle_time

TOLERANCE = 100e-6
FINAL_WINDOW = 0.5e-6


def wake_time(time, vout, pd):
    releases = falling_edges(time, pd, pd.max() / 2)
    if len(releases) != 1:
        raise MeasurementError(f"{len(releases)} power-down releases found, 1 expected")
    release = releases[0]
    tail = time >= time[-1] - FINAL_WINDOW
    if release >= time[-1] - FINAL_WINDOW:
        raise MeasurementError("the run ends before the output can settle")
    final = float(np.mean(vout[tail]))
    return settle_time(time, vout, release, time[-1], final, TOLERANCE), final


def main():
    time, (vout, pd) = read_wrdata(run_dir() / "wake_wave.txt", 2)
    wake, final = wake_time(time, vout, pd)
    print(f"final output {final:.6f} V")
    print(f"wake_us = {wake * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "wake_post")
