import numpy as np
import pytest

from model.spectrum import SpectrumError, in_band

LENGTH = 32768
CYCLES = 43
RATE = 768e3
PHASE = 2 * np.pi * CYCLES * np.arange(LENGTH) / LENGTH


def test_pure_sine_gives_its_amplitude_and_no_error():
    analysis = in_band(0.5 + 0.142 * np.sin(PHASE + 0.4), CYCLES)
    assert analysis.signal_rms == pytest.approx(0.142 / np.sqrt(2), rel=1e-9)
    assert analysis.error_rms < 1e-12


def test_known_third_harmonic_gives_its_sndr_and_order():
    record = 0.1 * np.sin(PHASE) + 10e-6 * np.sin(3 * PHASE + 1.0)
    analysis = in_band(record, CYCLES)
    assert analysis.sndr_db == pytest.approx(80.0, abs=1e-6)
    assert analysis.harmonic_order == 3
    assert analysis.harmonic_rms == pytest.approx(10e-6 / np.sqrt(2), rel=1e-6)
    assert analysis.tone_hz == pytest.approx(3 * CYCLES * RATE / LENGTH)


def test_harmonic_beyond_the_band_is_left_out():
    # harmonic 25 lies at 25.2 kHz
    analysis = in_band(0.1 * np.sin(PHASE) + 1e-3 * np.sin(25 * PHASE), CYCLES)
    assert analysis.error_rms < 1e-12


def test_white_noise_of_known_level():
    sigma = 50e-6
    noise = np.random.default_rng(3).normal(0, sigma, LENGTH)
    analysis = in_band(0.1 * np.sin(PHASE) + noise, CYCLES)
    expected = sigma * np.sqrt((20e3 - 20) / (RATE / 2))
    assert analysis.error_rms == pytest.approx(expected, rel=0.05)


def test_extra_noise_power_adds_to_the_error():
    record = 0.1 * np.sin(PHASE) + 10e-6 * np.sin(3 * PHASE)
    analysis = in_band(record, CYCLES, extra_error_power=(10e-6 / np.sqrt(2)) ** 2)
    assert analysis.sndr_db == pytest.approx(80.0 - 10 * np.log10(2), abs=1e-6)


def test_ideal_12_bit_dac_on_a_prime_cycle_count():
    codes = np.floor(2048 + 0.71 * 2048 * np.sin(PHASE) + 0.5)
    assert in_band(codes * 0.4 / 4096 + 0.3, CYCLES).sndr_db == pytest.approx(83.4, abs=0.1)


def test_non_coherent_sine_fails():
    record = 0.1 * np.sin(2 * np.pi * (CYCLES + 0.3) * np.arange(LENGTH) / LENGTH)
    with pytest.raises(SpectrumError):
        in_band(record, CYCLES)


def test_wrong_cycle_count_fails():
    with pytest.raises(SpectrumError):
        in_band(0.1 * np.sin(PHASE), CYCLES + 2)


def test_cycle_count_sharing_a_factor_with_the_length_fails():
    phase = 2 * np.pi * 32 * np.arange(LENGTH) / LENGTH
    with pytest.raises(SpectrumError):
        in_band(0.1 * np.sin(phase), 32)


def test_shuffled_record_fails():
    record = 0.1 * np.sin(PHASE)
    np.random.default_rng(1).shuffle(record)
    with pytest.raises(SpectrumError):
        in_band(record, CYCLES)


def test_record_with_a_gap_fails():
    record = 0.1 * np.sin(PHASE)
    record[1000] = np.nan
    with pytest.raises(SpectrumError):
        in_band(record, CYCLES)


def test_too_short_record_fails():
    phase = 2 * np.pi * 3 * np.arange(1024) / 1024
    with pytest.raises(SpectrumError):
        in_band(0.1 * np.sin(phase), 3)


def test_flat_record_fails():
    with pytest.raises(SpectrumError):
        in_band(np.full(LENGTH, 0.5), CYCLES)
