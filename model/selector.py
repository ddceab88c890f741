"""Sign selector of the logic, bit for bit: the roles of each word's twelve cycles and the loop state."""

from typing import NamedTuple

import numpy as np

BITS = 12
MIDSCALE = 0x800
LFSR_SEED = 0xACE1
LFSR_TAPS = 0xB400

# the largest selector error (2048) times the l1 norm of its path to each integral
FIRST_LIMIT = 5716
SECOND_LIMIT = 11094

# candidates are tried in the logic's order; a tie keeps the earlier one
CANDIDATE_ORDER = (4, 5, 6, 7, 0, 1, 2, 3)


class LoopState(NamedTuple):
    first: int
    second: int
    lfsr: int
    frozen: bool


RESET_STATE = LoopState(0, 0, LFSR_SEED, True)


class Selection(NamedTuple):
    roles: int
    reached: int
    target: int
    state: LoopState


def coefficient(word, k):
    """b(k) of the word, in units of 2^-13 of the span."""
    return (1 << k if word >> k & 1 else 0) - (word & ((1 << k) - 1))


def signed(value, width):
    value &= (1 << width) - 1
    return value - (1 << width) if value >> (width - 1) else value


def saturate(value, limit):
    return max(-limit, min(limit, value))


def dither(lfsr):
    return (lfsr & 0xF) - (0 if lfsr >> 4 & 1 else 16)


def next_lfsr(lfsr):
    return (lfsr >> 1) ^ (LFSR_TAPS if lfsr & 1 else 0)


def loop_target(state):
    """Shaped target of the reached sum, from the loop filter as the logic rounds it."""
    second_path = (state.second - (state.second >> 3)) >> 2
    return dither(state.lfsr) - ((state.first >> 1) + second_path)


def msb_sum(word, candidate):
    """Reached sum of the four msb cycles with t(11) = +1 and t(8..10) from the candidate's bits."""
    total = coefficient(word, 11)
    for j in range(3):
        sign = 1 if candidate >> j & 1 else -1
        total += sign * coefficient(word, 8 + j)
    return signed(total, 13)


def lsb_magnitude(word):
    return sum(abs(coefficient(word, k)) for k in range(8))


def select(word, state):
    """Roles of one word (bit k set when C1 is charged in cycle k) and the loop state after it."""
    if state.frozen and word == MIDSCALE:
        return Selection((1 << BITS) - 1, coefficient(word, 11), 0, state)

    target = loop_target(state)
    target_negative = target < 0
    magnitude = abs(target)

    # closest of the candidate magnitudes
    best_error = None
    for candidate in CANDIDATE_ORDER:
        distance = magnitude - abs(msb_sum(word, candidate))
        if best_error is None or abs(distance) < best_error:
            best_error = abs(distance)
            choice = candidate
            below = distance < 0

    candidate_sum = msb_sum(word, choice)
    flip = (candidate_sum < 0) != target_negative
    msb_roles = (0x8 | choice) ^ (0xF if flip else 0)
    msb_reached = -candidate_sum if flip else candidate_sum

    # lsb cycles by the xnor of the bit and the sign left to reach
    lsb_positive = target_negative == below
    lsb_roles = (word & 0xFF) ^ (0 if lsb_positive else 0xFF)
    lsb_reached = lsb_magnitude(word) if lsb_positive else -lsb_magnitude(word)

    reached = msb_reached + lsb_reached
    first = saturate(state.first + reached, FIRST_LIMIT)
    second = saturate(state.second + first, SECOND_LIMIT)
    state = LoopState(first, second, next_lfsr(state.lfsr), False)
    return Selection(msb_roles << 8 | lsb_roles, reached, target, state)


def reached_sum(word, roles):
    return sum((1 if roles >> k & 1 else -1) * coefficient(word, k) for k in range(BITS))


def after_power_down(state):
    """The loop keeps its integrals and dither through a power-down and freezes again at mid-scale."""
    return state._replace(frozen=True)


def role_table(words, state=RESET_STATE):
    """Roles of a word sequence as a (words, 12) array of +1 and -1, least significant cycle first."""
    roles = np.empty((len(words), BITS), dtype=int)
    for n, word in enumerate(words):
        selection = select(int(word), state)
        state = selection.state
        roles[n] = [1 if selection.roles >> k & 1 else -1 for k in range(BITS)]
    return roles


def fixed_roles(count):
    """C1 charged in every cycle: the selector removed."""
    return np.ones((count, BITS), dtype=int)


# noise transfer function of the selector error, from the rounded loop filter
FIRST_GAIN = 1 / 2
SECOND_GAIN = (1 - 1 / 8) / 4


def ntf_coefficients():
    """NTF(z) = (1 - z^-1)^2 / D(z), as numerator and denominator in powers of z^-1."""
    numerator = np.array([1.0, -2.0, 1.0])
    denominator = numerator + np.array([0.0, FIRST_GAIN + SECOND_GAIN, -FIRST_GAIN])
    return numerator, denominator


def ntf_peak_gain(points=65536):
    numerator, denominator = ntf_coefficients()
    z = np.exp(-1j * np.linspace(0, np.pi, points))
    return float(np.max(np.abs(np.polyval(numerator[::-1], z) / np.polyval(denominator[::-1], z))))
