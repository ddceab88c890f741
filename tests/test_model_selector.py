import numpy as np
import pytest
from scipy.signal import lfilter

from model import vectors
from model.selector import (
    FIRST_LIMIT,
    LFSR_SEED,
    MIDSCALE,
    RESET_STATE,
    SECOND_LIMIT,
    LoopState,
    coefficient,
    loop_target,
    msb_sum,
    next_lfsr,
    ntf_coefficients,
    ntf_peak_gain,
    reached_sum,
    role_table,
    select,
)

GENERATOR = np.random.default_rng(5)
STATES = [LoopState(int(a), int(b), int(c), False)
          for a, b, c in zip(GENERATOR.integers(-FIRST_LIMIT, FIRST_LIMIT + 1, 300),
                             GENERATOR.integers(-SECOND_LIMIT, SECOND_LIMIT + 1, 300),
                             GENERATOR.integers(1, 65536, 300))]
WORDS = [int(word) for word in GENERATOR.integers(0, 4096, 300)]


def test_midscale_after_reset_keeps_fixed_roles_and_a_frozen_loop():
    selection = select(MIDSCALE, RESET_STATE)
    assert selection.roles == 0xFFF
    assert selection.state == RESET_STATE


def test_midscale_runs_through_the_loop_once_unfrozen():
    state = select(MIDSCALE + 1, RESET_STATE).state
    assert not state.frozen
    after = select(MIDSCALE, state)
    assert after.state.lfsr == next_lfsr(state.lfsr)


def test_first_target_from_reset_is_the_seed_dither():
    # seed 0xACE1: bit 4 clear, so the dither is 1 - 16
    assert loop_target(RESET_STATE) == -15


@pytest.mark.parametrize("index", range(0, 300, 7))
def test_msb_roles_are_the_closest_of_sixteen(index):
    word, state = WORDS[index], STATES[index]
    selection = select(word, state)
    target = loop_target(state)
    reached = [sum((1 if c >> j & 1 else -1) * coefficient(word, 8 + j) for j in range(4)) for c in range(16)]
    own = reached[selection.roles >> 8]
    assert abs(target - own) == min(abs(target - value) for value in reached)


@pytest.mark.parametrize("index", range(0, 300, 7))
def test_lsb_roles_push_toward_the_remaining_difference(index):
    word, state = WORDS[index], STATES[index]
    selection = select(word, state)
    remaining = loop_target(state) - sum((1 if selection.roles >> k & 1 else -1) * coefficient(word, k)
                                         for k in range(8, 12))
    for k in range(8):
        term = (1 if selection.roles >> k & 1 else -1) * coefficient(word, k)
        if remaining and term:
            assert (term > 0) == (remaining > 0)


@pytest.mark.parametrize("index", range(0, 300, 11))
def test_loop_integrates_the_reached_sum_and_saturates(index):
    word, state = WORDS[index], STATES[index]
    selection = select(word, state)
    assert selection.reached == reached_sum(word, selection.roles)
    first = max(-FIRST_LIMIT, min(FIRST_LIMIT, state.first + selection.reached))
    second = max(-SECOND_LIMIT, min(SECOND_LIMIT, state.second + first))
    assert selection.state == LoopState(first, second, next_lfsr(state.lfsr), False)


def test_rails_drive_the_states_to_their_limits_and_no_further():
    state = select(5, RESET_STATE).state
    largest = 0
    for word in [0] * 300 + [4095] * 300:
        state = select(word, state).state
        assert abs(state.first) <= FIRST_LIMIT and abs(state.second) <= SECOND_LIMIT
        largest = max(largest, abs(state.second))
    assert largest == SECOND_LIMIT


def test_candidate_sums_never_wrap_in_13_bits():
    for word in range(4096):
        for candidate in range(8):
            exact = coefficient(word, 11) + sum((1 if candidate >> j & 1 else -1) * coefficient(word, 8 + j)
                                                for j in range(3))
            assert msb_sum(word, candidate) == exact


def test_lfsr_has_the_full_period():
    lfsr, period = next_lfsr(LFSR_SEED), 1
    while lfsr != LFSR_SEED:
        lfsr, period = next_lfsr(lfsr), period + 1
    assert period == 65535


def test_limits_are_the_largest_error_times_the_l1_norm_of_its_paths():
    # the logic took the norms to three decimals
    _, denominator = ntf_coefficients()
    impulse = np.zeros(4000)
    impulse[0] = 1
    first = np.abs(lfilter([1, -1], denominator, impulse)).sum()
    second = np.abs(lfilter([1], denominator, impulse)).sum()
    assert FIRST_LIMIT == round(2048 * round(first, 3))
    assert SECOND_LIMIT == round(2048 * round(second, 3))


def test_ntf_peak_gain_of_the_rounded_filter():
    # 1 - 1.28125 z^-1 + 0.5 z^-2 below, with 4 / 2.78125 at the Nyquist frequency
    assert ntf_peak_gain() == pytest.approx(1.46159, abs=1e-4)
    assert ntf_peak_gain() >= 4 / 2.78125


def test_shaped_sine_keeps_the_reached_sum_out_of_band():
    n = np.arange(4096)
    words = np.floor(2048 + 0.71 * 2048 * np.sin(2 * np.pi * 101 * n / 4096) + 0.5).astype(int)
    roles = role_table(words)
    reached = np.array([sum(t * coefficient(int(w), k) for k, t in enumerate(r)) for w, r in zip(words, roles)])
    fixed = np.array([sum(coefficient(int(w), k) for k in range(12)) for w in words])
    band = slice(1, 4096 * 20 // 768)
    shaped = np.sum(np.abs(np.fft.rfft(reached)[band]) ** 2)
    unshaped = np.sum(np.abs(np.fft.rfft(fixed)[band]) ** 2)
    assert 10 * np.log10(unshaped / shaped) > 30


def test_committed_vectors_are_current():
    lines = vectors.vector_lines(vectors.selector_sequence())
    assert vectors.PATH.read_text().splitlines() == lines
