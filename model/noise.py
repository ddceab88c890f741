"""Sampled kT/C noise of the conversion and the hold, an estimate."""

import numpy as np

from model.selector import BITS
from model.spectrum import BAND, SAMPLE_RATE

BOLTZMANN = 1.380649e-23
ZERO_CELSIUS = 273.15


def thermal(temp_c):
    return BOLTZMANN * (temp_c + ZERO_CELSIUS)


def shared_charge_variance(roles, c1, c2, kt):
    """Variance of the charge on C1 and C2 together at the last share, for each word's roles.

    The reset and each charge leave kT/C on the node they drive; each share switch that opens
    leaves kT(1/C1 + 1/C2) between the nodes and none on their total charge.
    """
    count = len(roles)
    var1 = np.full(count, kt / c1)
    var2 = np.full(count, kt / c2)
    cov = np.zeros(count)
    total = c1 + c2
    difference = kt * total / (c1 * c2)
    for k in range(BITS):
        first = roles[:, k] > 0
        var1 = np.where(first, kt / c1, var1)
        var2 = np.where(first, var2, kt / c2)
        cov = np.zeros(count)
        if k == BITS - 1:
            break
        common = (c1**2 * var1 + c2**2 * var2 + 2 * c1 * c2 * cov) / total**2
        var1 = common + (c2 / total) ** 2 * difference
        var2 = common + (c1 / total) ** 2 * difference
        cov = common - c1 * c2 / total**2 * difference
    return c1**2 * var1 + c2**2 * var2 + 2 * c1 * c2 * cov


def hold_filter_power(memory, rate=SAMPLE_RATE, band=BAND, points=20001):
    """In-band power of unit white samples through 1 / (1 - memory z^-1)."""
    frequency = np.linspace(band[0], band[1], points)
    gain = 1 / np.abs(1 - memory * np.exp(-2j * np.pi * frequency / rate)) ** 2
    return float(np.trapezoid(gain, frequency) * 2 / rate)


def ktc_noise_rms(roles, c1, c2, ch, temp_c, rate=SAMPLE_RATE, band=BAND):
    """In-band kT/C noise at VOUT in V rms.

    Each word's shared charge and the hold opening pass through the hold memory.
    """
    kt = thermal(temp_c)
    group = c1 + c2
    held_total = group + ch
    charge = float(np.mean(shared_charge_variance(roles, c1, c2, kt)))
    opening = kt * group / (held_total * ch)
    white = charge / held_total**2 + opening
    return float(np.sqrt(white * hold_filter_power(ch / held_total, rate, band)))
