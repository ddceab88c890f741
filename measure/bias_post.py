"""Start-up time and peak of the bias current on the supply ramp and after the power-down release."""

import numpy as np

from measure.measure import MeasurementError, falling_edges, read_wrdata, rising_edges, run_dir, run_post, settle_time

TOLERANCE = 0.03
FINAL_WINDOW = 2e-6

# below this the reference is not running at any corner
LEAST_CURRENT = 1e-6

# the buffer's clamp pulls ibias to AVDD at the power-down entry while mn3 still conducts, a
# spike of a nanosecond that is not part of the start-up
ENTRY_GUARD = 100e-9

# in power-down the clamped reference must give no more than this share of its final current
OFF_SHARE = 0.02


def window_mean(time, value, start, end):
    inside = (time >= start) & (time <= end)
    if not inside.any():
        raise MeasurementError(f"no points between {start:.4g} s and {end:.4g} s")
    return float(np.mean(value[inside]))


def startup(time, current, pd):
    """Start-up figures of one power-down pulse after a supply ramp.

    The ramp is judged up to the power-down entry and the release up to the end of the run, each
    against the mean of its last FINAL_WINDOW.
    """
    threshold = (pd.max() + pd.min()) / 2
    entries = rising_edges(time, pd, threshold)
    releases = falling_edges(time, pd, threshold)
    if len(entries) != 1 or len(releases) != 1 or not entries[0] < releases[0]:
        raise MeasurementError(f"{len(entries)} power-down entries and {len(releases)} releases, one pulse expected")
    entry, release = entries[0], releases[0]
    if entry - FINAL_WINDOW < time[0] or release - FINAL_WINDOW < entry or time[-1] - FINAL_WINDOW < release:
        raise MeasurementError("the ramp, the power-down or the end of the run is too short to judge")

    ramp_final = window_mean(time, current, entry - FINAL_WINDOW, entry - ENTRY_GUARD)
    final = window_mean(time, current, time[-1] - FINAL_WINDOW, time[-1])
    for name, value in (("after the ramp", ramp_final), ("after the release", final)):
        if value < LEAST_CURRENT:
            raise MeasurementError(f"reference current {value * 1e6:.3f} uA {name}, not running")
    off = window_mean(time, current, release - FINAL_WINDOW, release)
    if abs(off) > OFF_SHARE * final:
        raise MeasurementError(f"{off * 1e6:.3f} uA in power-down, so the release starts nothing")

    ramp_peak = float(np.max(current[time < entry - ENTRY_GUARD]))
    release_peak = float(np.max(current[time > release]))
    overshoot = max(ramp_peak / ramp_final, release_peak / final) - 1
    settle = settle_time(time, current, release, time[-1], final, TOLERANCE * final)
    return {
        "startup_us": settle * 1e6,
        "iref_peak_ua": max(ramp_peak, release_peak) * 1e6,
        "overshoot_pct": overshoot * 100,
    }


def main():
    time, (current, pd) = read_wrdata(run_dir() / "bias_wave.txt", 2)

    # a dead or flat reference leaves its rows unmeasured and exits cleanly, so that the
    # deck's own iref_ua of the same run is still judged
    try:
        figures = startup(time, current, pd)
    except MeasurementError as error:
        print(f"no start-up figures: {error}")
        return
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")


if __name__ == "__main__":
    run_post(main, "bias_post")
