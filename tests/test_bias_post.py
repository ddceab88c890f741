import numpy as np
import pytest

from measure.bias_post import startup
from measure.measure import MeasurementError

FINAL = 5e-6
TAU = 30e-9
ENTRY = 125e-6
RELEASE = 145e-6
END = 160e-6


def waveform(final=FINAL, tau=TAU, bump=0.0, off=0.0):
    """Ramp start at 40 us, power-down from ENTRY to RELEASE, first-order start after the release."""
    time = np.unique(np.concatenate([
        np.linspace(0, END, 8001),
        np.linspace(RELEASE - 1e-6, RELEASE + 2e-6, 6001),
    ]))
    pd = np.where((time >= ENTRY) & (time < RELEASE), 3.3, 0.0)
    current = np.where(time >= 40e-6, final * (1 - np.exp(-(time - 40e-6) / 1e-6)), 0.0)
    current = np.where(pd > 0, off, current)
    after = time >= RELEASE
    rise = final * (1 - np.exp(-(time[after] - RELEASE) / tau))
    rise += bump * final * np.exp(-((time[after] - RELEASE - 5 * tau) / tau) ** 2)
    current[after] = rise
    return time, current, pd


def test_startup_time_of_a_first_order_rise():
    time, current, pd = waveform()
    figures = startup(time, current, pd)
    assert figures["startup_us"] == pytest.approx(TAU * np.log(1 / 0.03) * 1e6, rel=0.03)
    assert figures["overshoot_pct"] == pytest.approx(0, abs=0.01)
    assert figures["iref_peak_ua"] == pytest.approx(5.0, rel=1e-3)


def test_startup_time_follows_the_time_constant():
    time, current, pd = waveform(tau=2 * TAU)
    assert startup(time, current, pd)["startup_us"] == pytest.approx(2 * TAU * np.log(1 / 0.03) * 1e6, rel=0.03)


def test_overshoot_after_the_release():
    time, current, pd = waveform(bump=0.2)
    figures = startup(time, current, pd)
    assert 15 < figures["overshoot_pct"] < 21
    assert figures["iref_peak_ua"] > 5.7


def test_overshoot_on_the_ramp():
    time, current, pd = waveform()
    current = current + np.where((time > 45e-6) & (time < 46e-6), 0.5 * FINAL, 0.0)
    assert startup(time, current, pd)["overshoot_pct"] == pytest.approx(50, rel=0.02)


def test_dead_reference_fails():
    time, current, pd = waveform(final=20e-9)
    with pytest.raises(MeasurementError):
        startup(time, current, pd)


def test_reference_that_never_stops_fails():
    time, current, pd = waveform(off=FINAL)
    with pytest.raises(MeasurementError):
        startup(time, current, pd)


def test_flat_current_fails():
    time, _, pd = waveform()
    with pytest.raises(MeasurementError):
        startup(time, np.full_like(time, FINAL), pd)


def test_inverted_power_down_fails():
    time, current, pd = waveform()
    with pytest.raises(MeasurementError):
        startup(time, current, 3.3 - pd)


def test_missing_power_down_fails():
    time, current, _ = waveform()
    with pytest.raises(MeasurementError):
        startup(time, current, np.zeros_like(time))


def test_reference_still_rising_at_the_end_fails():
    time, current, pd = waveform(tau=40e-6)
    with pytest.raises(MeasurementError):
        startup(time, current, pd)
