"""In-band SNDR and tones of a coherent record."""

from math import gcd
from typing import NamedTuple

import numpy as np

SAMPLE_RATE = 768e3
BAND = (20.0, 20e3)
HARMONICS = range(2, 10)
MIN_BAND_BINS = 100

# a coherent record leaks nothing next to its fundamental; a record that does is not the one described
LEAKAGE_LIMIT = 1e-4


class SpectrumError(ValueError):
    pass


class Analysis(NamedTuple):
    signal_rms: float
    error_rms: float
    sndr_db: float
    harmonic_rms: float
    harmonic_order: int
    tone_rms: float
    tone_hz: float


def bin_power(samples):
    """Mean-square value that each bin of the one-sided spectrum holds."""
    spectrum = np.fft.rfft(samples)
    power = 2 * np.abs(spectrum) ** 2 / len(samples) ** 2
    power[0] /= 2
    if len(samples) % 2 == 0:
        power[-1] /= 2
    return power


def in_band(samples, cycles, rate=SAMPLE_RATE, band=BAND, extra_error_power=0.0):
    """Signal, in-band error and tones of a sine of `cycles` periods in the record.

    extra_error_power (V^2) is added to the in-band error, for noise that the record does not hold.
    """
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1:
        raise SpectrumError("the record is not a plain sequence")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds values that are not finite")
    length = len(samples)
    if int(cycles) != cycles or not 0 < cycles < length / 2:
        raise SpectrumError(f"{cycles} cycles in {length} samples is not a coherent sine")
    cycles = int(cycles)
    if gcd(cycles, length) != 1:
        raise SpectrumError(f"{cycles} cycles share a factor with {length} samples, so the record repeats")

    frequency = np.arange(length // 2 + 1) * rate / length
    inside = (frequency >= band[0]) & (frequency <= band[1])
    if inside.sum() < MIN_BAND_BINS:
        raise SpectrumError(f"{length} samples give {inside.sum()} bins in band, {MIN_BAND_BINS} needed")
    if not inside[cycles]:
        raise SpectrumError(f"the sine at {frequency[cycles]:.1f} Hz lies outside the band")

    power = bin_power(samples - samples.mean())
    signal = power[cycles]
    error_bins = inside.copy()
    error_bins[cycles] = False
    if signal <= power[error_bins].max():
        raise SpectrumError("the sine is not the largest tone in band")
    if max(power[cycles - 1], power[cycles + 1]) > LEAKAGE_LIMIT * signal:
        raise SpectrumError("the sine leaks into its neighbouring bins, so the record is not coherent")

    error = power[error_bins].sum() + extra_error_power
    orders = [order for order in HARMONICS if inside[order * cycles]]
    harmonics = [power[order * cycles] for order in orders]
    largest = int(np.argmax(harmonics)) if harmonics else 0
    tone = np.nonzero(error_bins)[0][np.argmax(power[error_bins])]
    return Analysis(
        signal_rms=float(np.sqrt(signal)),
        error_rms=float(np.sqrt(error)),
        sndr_db=float(10 * np.log10(signal / error)),
        harmonic_rms=float(np.sqrt(harmonics[largest])) if harmonics else 0.0,
        harmonic_order=orders[largest] if harmonics else 0,
        tone_rms=float(np.sqrt(power[tone])),
        tone_hz=float(frequency[tone]),
    )
