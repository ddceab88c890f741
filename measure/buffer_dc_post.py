"""Harmonics of the test sine put through the buffer's swept static transfer."""

import numpy as np

from measure.measure import VREFN, VREFP, MeasurementError, read_wrdata, run_dir, run_post

# 0.71 of half the reference span as the peak, 100.4 mV rms
SINE_MID = (VREFP + VREFN) / 2
SINE_PEAK = 0.71 * (VREFP - VREFN) / 2
SAMPLES = 4096
HARMONICS = range(2, 10)

# a unity-gain buffer far outside these is broken, not distorting
GAIN_RANGE = (0.95, 1.05)
OFFSET_BOUND = 20e-3


def harmonics_rss(level, output):
    """Rss of harmonics 2 to 9 of the test sine through output(level), in V rms.

    The offset and linear gain are fitted over one period and removed first, so only the
    curvature of the transfer is left.
    """
    level = np.asarray(level, dtype=float)
    output = np.asarray(output, dtype=float)
    if len(level) < 10 or len(level) != len(output):
        raise MeasurementError("the swept transfer needs at least ten points")
    if np.any(np.diff(level) <= 0):
        raise MeasurementError("the swept input does not rise")
    if level[0] > SINE_MID - SINE_PEAK or level[-1] < SINE_MID + SINE_PEAK:
        raise MeasurementError(f"the sweep from {level[0]:.3f} to {level[-1]:.3f} V does not cover the test sine")

    phase = 2 * np.pi * np.arange(SAMPLES) / SAMPLES
    sine = SINE_MID + SINE_PEAK * np.sin(phase)
    through = np.interp(sine, level, output)

    matrix = np.column_stack([np.ones(SAMPLES), sine])
    (intercept, gain), *_ = np.linalg.lstsq(matrix, through, rcond=None)
    if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
        raise MeasurementError(f"buffer gain {gain:.4f}, not a working unity-gain output")
    offset = intercept + (gain - 1) * SINE_MID
    if abs(offset) > OFFSET_BOUND:
        raise MeasurementError(f"buffer offset {offset * 1e3:.1f} mV at mid-scale, not a working output")

    residue = through - matrix @ (intercept, gain)
    spectrum = np.fft.rfft(residue) * 2 / SAMPLES
    amplitudes = np.abs(spectrum[list(HARMONICS)]) / np.sqrt(2)
    return float(np.sqrt(np.sum(amplitudes**2)))


def write_transfer(path, level, output):
    table = np.column_stack([level, output])
    np.savetxt(path, table, fmt="%.9f", delimiter=",", header="input_v,output_v", comments="")


def main():
    folder = run_dir()
    level, (swept, output) = read_wrdata(folder / "transfer.txt", 2)
    if np.max(np.abs(swept - level)) > 1e-3:
        raise MeasurementError("the buffer input does not follow the swept source")
    write_transfer(folder / "buffer_transfer.csv", swept, output)
    print(f"harmonics_uv = {harmonics_rss(swept, output) * 1e6:.4f}")


if __name__ == "__main__":
    run_post(main, "buffer_dc_post")
