"""The model's figures: SNDR of the test sine, kT/C noise, NTF peak and the shaping's harmonic suppression."""

from typing import NamedTuple

import numpy as np

from model.conversion import convert, core_model, step_fits
from model.noise import ktc_noise_rms
from model.selector import MIDSCALE, fixed_roles, ntf_peak_gain, role_table
from model.spectrum import in_band

# 0.71 of the span, 43 cycles prime to 32768 samples (1007.8 Hz)
SINE_AMPLITUDE = 0.71
RECORD = 32768
CYCLES = 43
LEAD_IN = 100
LOW_LEVEL_CODES = 4
RAIL_WORDS = 2000

# CI admits ratio errors up to 0.3% beyond the systematic one
RATIO_MISMATCH = 0.003


class Run(NamedTuple):
    words: np.ndarray
    roles: np.ndarray
    output: np.ndarray


def sine_words(amplitude_codes, count=RECORD + LEAD_IN, cycles=CYCLES, length=RECORD):
    n = np.arange(count) - (count - length)
    value = MIDSCALE + amplitude_codes * np.sin(2 * np.pi * cycles * n / length)
    return np.clip(np.floor(value + 0.5), 0, 4095).astype(int)


def run(words, core, params, shaped=True):
    """Mean VOUT over each word of the last RECORD words, from reset at mid-scale."""
    roles = role_table(words) if shaped else fixed_roles(len(words))
    conversion = convert(words, roles, core, params, (params["vrefp"] + params["vrefn"]) / 2)
    return Run(words, roles, conversion.average[-RECORD:])


def noise_estimates(roles, params):
    ktc = ktc_noise_rms(roles, params["c1_f"], params["c2_f"], params["ch_f"], params["temp_c"])
    return ktc, params["buffer_noise_uv"] * 1e-6


def capacitance_figures(params):
    """The figures that the capacitances and the selector set alone, for a core whose steps were not read."""
    roles = role_table(sine_words(SINE_AMPLITUDE * MIDSCALE))
    ktc = ktc_noise_rms(roles, params["c1_f"], params["c2_f"], params["ch_f"], params["temp_c"])
    return [
        ("ktc_noise_uv", ktc * 1e6, "estimate: sampled kT/C with the hold memory, on the test sine's roles"),
        ("ntf_peak_gain", ntf_peak_gain(), "from the loop filter as the logic rounds it"),
    ]


def figures(params):
    """Figures as (name, value, note) in print order."""
    ratio = params["ratio_systematic"] + RATIO_MISMATCH
    core = core_model(params, ratio)
    test_sine = sine_words(SINE_AMPLITUDE * MIDSCALE)
    rows = [("share_gain_error", core.share_gain - 1,
             "measured share error that the steps, coupling and C(V) leave unexplained, applied to every share")]

    # test sine
    shaped = run(test_sine, core, params)
    ktc, buffer = noise_estimates(shaped.roles, params)
    noise = ktc**2 + buffer**2
    clean = in_band(shaped.output, CYCLES)
    noisy = in_band(shaped.output, CYCLES, extra_error_power=noise)
    rows += [
        ("sndr_db", noisy.sndr_db, f"test sine, ratio error {ratio * 100:.4f}%, noise estimates included"),
        ("sndr_noiseless_db", clean.sndr_db, "the same record without kT/C and buffer noise"),
        ("inband_error_uv", clean.error_rms * 1e6, "quantisation, shaped mismatch and distortion"),
        ("ktc_noise_uv", ktc * 1e6, "estimate: sampled kT/C with the hold memory"),
        ("buffer_noise_uv", buffer * 1e6, "estimate from .noise, as the parameter file gives it"),
        ("ntf_peak_gain", ntf_peak_gain(), "from the loop filter as the logic rounds it"),
    ]

    # fits of the step tables
    for (group, name), fit in step_fits(params).items():
        rows.append((f"{group}_{name}_fit_rms_uv", fit.rms * 1e6,
                     f"rms that the quadratic leaves of the {len(params[group][name])} levels of {group}.{name}"))

    # the same sine with the selector removed
    unshaped = in_band(run(test_sine, core, params, shaped=False).output, CYCLES)
    suppression = 20 * np.log10(unshaped.harmonic_rms / clean.harmonic_rms)
    rows += [
        ("harmonic_unshaped_uv", unshaped.harmonic_rms * 1e6,
         f"harmonic {unshaped.harmonic_order}, C1 charged in every cycle"),
        ("harmonic_shaped_uv", clean.harmonic_rms * 1e6, f"harmonic {clean.harmonic_order}, selector running"),
        ("harmonic_suppression_db", suppression, "largest harmonic without the loop less the largest with it"),
    ]

    # low-level sine around mid-scale
    low = run(sine_words(LOW_LEVEL_CODES), core, params)
    low_clean = in_band(low.output, CYCLES)
    rows += [
        ("lowlevel_sndr_db", in_band(low.output, CYCLES, extra_error_power=noise).sndr_db,
         f"sine of {LOW_LEVEL_CODES} LSB around mid-scale, noise estimates included"),
        ("lowlevel_tone_uv", low_clean.tone_rms * 1e6,
         f"largest in-band tone of that sine, at {low_clean.tone_hz:.0f} Hz"),
    ]

    # rails, then the test sine
    rails = np.concatenate([np.zeros(RAIL_WORDS, int), np.full(RAIL_WORDS, 4095), test_sine])
    rail = in_band(run(rails, core, params).output, CYCLES, extra_error_power=noise)
    rows.append(("rail_sndr_db", rail.sndr_db,
                 f"test sine after {RAIL_WORDS} words at code 0 and {RAIL_WORDS} at 4095, "
                 f"judged from word {LEAD_IN}"))
    return rows
