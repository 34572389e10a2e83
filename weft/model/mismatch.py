"""Jitter at a DAC step."""

import math
from dataclasses import replace

import numpy as np
from scipy.signal import periodogram
from scipy.special import erf

from .blocks import lock_code, search_band
from .corner import loop_params
from .loop import simulate
from .noise import rj_ps
from .transfer import check_stable

# Where the needed level lies within the step, as a share of the step
POSITIONS = (0.1, 0.3, 0.5, 0.7, 0.9)
SETTLE_CYCLES = 4096
WINDOW_CYCLES = 32768


def checked_phase(phase_ps):
    phase_ps = np.asarray(phase_ps, dtype=float)
    if phase_ps.ndim != 1 or phase_ps.size < 2 or not np.all(np.isfinite(phase_ps)):
        raise ValueError("the phase record must hold at least two finite edges")
    return phase_ps


# DAC with one step

def stepped_levels_lsb(step_lsb, code, codes=1024):
    """DAC levels in nominal LSB, one step of step_lsb from code - 1 to code and 1 LSB elsewhere."""
    if not (math.isfinite(step_lsb) and step_lsb > 0):
        raise ValueError(f"a DAC step of {step_lsb} LSB is not a rising step")
    if int(code) != code or not 1 <= code < codes:
        raise ValueError(f"code {code} has no code below it within 0 to {codes - 1}")
    levels = np.arange(codes, dtype=float)
    levels[int(code):] += step_lsb - 1
    return tuple(levels)


def step_code(blocks, ratio):
    """The code that a step placed at a ratio's lock code rises to."""
    band = search_band(blocks, ratio)
    return int(math.floor(lock_code(blocks, band, ratio))) + 1


def step_limit_cycle(params, step_lsb, code, position, settle=SETTLE_CYCLES,
                     window=WINDOW_CYCLES):
    """Phase error at the edges in lock across one DAC step, noise off, over the last window.

    The step rises from code - 1 to code, and the level that the loop needs lies at
    position (0 to 1) of the way up it.
    """
    if not 0 < position < 1:
        raise ValueError(f"position {position} lies outside the step")
    levels = stepped_levels_lsb(step_lsb, code, 2 ** params.integer_bits)
    quiet = replace(params, sigma_ps=0.0, acquire_steps_lsb=(), acquire_changes=(),
                    dac_levels_lsb=levels)
    run = simulate(quiet, settle + window, phase0_ps=params.offset_ps,
                   drift0_ps=position * step_lsb * params.lsb_ps, code0=code - 0.5)
    return run.phase_ps[-window:]


# Tones of a phase record

def band_rms_ps(phase_ps, f_ref_hz, f_lo=1e5, f_hi=1e8):
    """rms of a timing error sampled once a reference cycle, within f_lo to f_hi.

    The power comes from a Hann-windowed periodogram, so a tone between bins keeps
    its power.
    """
    phase_ps = checked_phase(phase_ps)
    if not 0 < f_lo < f_hi <= f_ref_hz / 2:
        raise ValueError(f"band {f_lo:g} to {f_hi:g} Hz does not fit below {f_ref_hz / 2:g} Hz")
    if f_ref_hz / phase_ps.size > f_lo / 4:
        raise ValueError(f"{phase_ps.size} edges cannot resolve {f_lo:g} Hz")
    f_hz, density = periodogram(phase_ps, fs=f_ref_hz, window="hann", detrend="constant",
                                scaling="density")
    inside = (f_hz >= f_lo) & (f_hz <= f_hi)
    return math.sqrt(float(np.sum(density[inside])) * (f_hz[1] - f_hz[0]))


def largest_tone_hz(phase_ps, f_ref_hz):
    """Frequency of the largest tone of a record sampled once a reference cycle."""
    phase_ps = checked_phase(phase_ps)
    f_hz, power = periodogram(phase_ps, fs=f_ref_hz, window="hann", detrend="constant",
                              scaling="spectrum")
    if not np.any(power[1:] > 0):
        raise ValueError("the record holds no tone")
    return float(f_hz[1 + int(np.argmax(power[1:]))])


# Sign detector under dither

def flop_input_ps(phase_ps, sigma_ps, offset_ps=0.0, most_points=256):
    """The phase at the flop's threshold, drawn as a straight line from each edge to the next.

    The line is cut into enough points that neighbours lie within a quarter of sigma_ps.
    The line stands for the loop's own wander, which slides the limit cycle across the
    threshold. The edges alone would give no gain to a limit cycle that never lands within
    the noise of the threshold, although slow errors still shift its duty.
    """
    phase_ps = checked_phase(phase_ps) - offset_ps
    if not (math.isfinite(sigma_ps) and sigma_ps > 0):
        raise ValueError("the sign detector has no small-signal gain without timing noise")
    moves = np.diff(phase_ps)
    points = min(max(1, math.ceil(4 * float(np.max(np.abs(moves))) / sigma_ps)), most_points)
    fractions = (np.arange(points) + 0.5) / points
    return (phase_ps[:-1, None] + moves[:, None] * fractions).ravel()


def sign_gain_per_ps(phase_ps, sigma_ps, offset_ps=0.0):
    """K_bb = 2 p(0), the slope of the flop's mean decision at its threshold, in 1/ps.

    p is the density of the flop's input, the limit cycle's phase plus Gaussian noise
    of sigma_ps. A phase held at the threshold gives sqrt(2/pi) / sigma, and a wide
    triangular limit cycle 2 / its peak-to-peak swing.
    """
    line = flop_input_ps(phase_ps, sigma_ps, offset_ps)
    density = np.exp(-0.5 * (line / sigma_ps) ** 2) / (math.sqrt(2 * math.pi) * sigma_ps)
    return 2 * float(np.mean(density))


def sign_random_share(phase_ps, sigma_ps, offset_ps=0.0):
    """Share of the flop's decision variance that is random, the mean of 1 - E[sign | phase]^2.

    The rest follows the phase, and is the limit cycle itself.
    """
    line = flop_input_ps(phase_ps, sigma_ps, offset_ps)
    return float(np.mean(1 - erf(line / (math.sqrt(2) * sigma_ps)) ** 2))


def gaussian_sigma_ps(gain_per_ps):
    """The Gaussian noise alone that gives a sign gain K_bb, sqrt(2/pi) / K_bb."""
    if not (math.isfinite(gain_per_ps) and gain_per_ps > 0):
        raise ValueError(f"a sign gain of {gain_per_ps} 1/ps is not positive")
    return math.sqrt(2 / math.pi) / gain_per_ps


# Jitter at a step

def step_cycles(blocks, ratio, trims, step_lsb, positions=POSITIONS):
    """The noiseless limit cycle at each position of a step placed at the ratio's lock code."""
    params = loop_params(blocks, ratio, trims)
    code = step_code(blocks, ratio)
    return params, [step_limit_cycle(params, step_lsb, code, position) for position in positions]


def step_jitter(blocks, ratio, trims, step_lsb, noise_sigma_ps, positions=POSITIONS,
                f_lo=1e5, f_hi=1e8):
    """Random and limit-cycle jitter with one DAC step at the ratio's lock code.

    At each position of the needed level within the step, the limit cycle's tones
    within the band add in power to the random jitter. That comes from the device
    noise through the linearised loop, whose sign gain and random share are taken
    from the limit cycle's phase plus noise_sigma_ps at the flop. The position with
    the largest total is returned.
    """
    if not positions:
        raise ValueError("no position within the step")
    params, cycles = step_cycles(blocks, ratio, trims, step_lsb, positions)
    worst = None
    for position, phase_ps in zip(positions, cycles):
        gain = sign_gain_per_ps(phase_ps, noise_sigma_ps, params.offset_ps)
        share = sign_random_share(phase_ps, noise_sigma_ps, params.offset_ps)
        dithered = replace(blocks, flop_sigma_ps=gaussian_sigma_ps(gain))
        check_stable(loop_params(dithered, ratio, trims))
        noise_ps, by_source = rj_ps(dithered, ratio, trims, f_lo, f_hi, sign_share=share)
        tone_ps = band_rms_ps(phase_ps, params.f_ref_hz, f_lo, f_hi)
        found = {"rj_ps": math.hypot(noise_ps, tone_ps), "noise_ps": noise_ps,
                 "limit_cycle_ps": tone_ps, "pp_ps": float(np.ptp(phase_ps)),
                 "tone_hz": largest_tone_hz(phase_ps, params.f_ref_hz),
                 "sign_sigma_ps": gaussian_sigma_ps(gain), "sign_share": share,
                 "position": position, "by_source": by_source}
        if worst is None or found["rj_ps"] > worst["rj_ps"]:
            worst = found
    return worst
