"""Input offset of the buffer in unity gain."""

import numpy as np

from measure.measure import MeasurementError, read_wrdata, run_dir, run_post

INPUT = 0.5
INPUT_TOLERANCE = 10e-3

# an offset beyond this is a buffer that does not follow, not a mismatch
FOLLOW_LIMIT = 50e-3
SETTLED = 1e-3
WINDOW = 2e-6


def offset(vin, vout):
    """Mean output less mean input over the settled window."""
    if abs(np.mean(vin) - INPUT) > INPUT_TOLERANCE:
        raise MeasurementError(f"input at {np.mean(vin):.4f} V, {INPUT} V expected")
    if np.ptp(vout) > SETTLED:
        raise MeasurementError(f"output moves {np.ptp(vout) * 1e3:.2f} mV in the window, not settled")
    value = float(np.mean(vout) - np.mean(vin))
    if abs(value) > FOLLOW_LIMIT:
        raise MeasurementError(f"output {value * 1e3:.1f} mV from the input, not following")
    return value


def main():
    time, (vin, vout) = read_wrdata(run_dir() / "offset_wave.txt", 2)
    window = time >= time[-1] - WINDOW
    print(f"offset_mv = {offset(vin[window], vout[window]) * 1e3:.5f}")


if __name__ == "__main__":
    run_post(main, "offset_post")
