"""Output phase noise and random jitter."""

import math

import control
import numpy as np

from .blocks import alpha, lock_code, search_band
from .corner import loop_params
from .transfer import (closed_loop, detector_transfer, flop_transfer, pump_pole, response,
                       ring_transfer)

POINTS_PER_DECADE = 200


def vctl_gain_hz_per_a(blocks, band, code, f_out_hz):
    """Ring gain to a current into vctl, d f / d i = alpha f / I_ctl."""
    return alpha(blocks, band, code) * f_out_hz / (blocks.curve(band).ictl_at_ua(code) * 1e-6)


def vctl_to_phase(params, gain_hz_per_a):
    """Free-running output phase per current into vctl, 2 pi K_i / (s (1 + s / w_p))."""
    return 2 * math.pi * gain_hz_per_a * control.tf([1], [1, 0]) * pump_pole(params)


def nearest_carrier(blocks, f_out_hz):
    """Ring phase noise measured at the carrier nearest f_out in ln f."""
    return min(blocks.ring_noise, key=lambda item: abs(math.log(item.carrier_hz / f_out_hz)))


def output_noise(blocks, ratio, trims, f_hz, sign_share=1.0):
    """Output phase noise S_phi (rad^2/Hz, one-sided) per source and in total.

    Each current noise into vctl reaches the ring through the vctl pole and
    the ring's gain, and the loop high-passes it with the ring's own phase
    noise, which is scaled from its carrier by (f_out / f_carrier)^2 at equal
    offset. The flop's timing noise drives the integral path alone. Its
    linearised sign adds its own quantisation noise, which refers to its input
    as a white noise of pi sigma_t^2 / 2 per sample, spread over f_ref / 2.
    sign_share scales it to the part of the decisions that is random, when a
    limit cycle sets the rest.
    The divider, detector and buffer add their edge timing noise through
    timing_gain. The reference is the customer's input and is left out.
    """
    if not 0 <= sign_share <= 1:
        raise ValueError(f"sign_share {sign_share} lies outside 0 to 1")
    f_hz = np.asarray(f_hz, dtype=float)
    params = loop_params(blocks, ratio, trims)
    band = search_band(blocks, ratio)
    code = lock_code(blocks, band, ratio)
    f_out_hz = params.f_out_hz
    high_pass = np.abs(ring_transfer(params, f_hz)) ** 2

    # Current noise into vctl
    noise = {}
    gain = vctl_gain_hz_per_a(blocks, band, code, f_out_hz)
    to_phase = np.abs(response(vctl_to_phase(params, gain), f_hz)) ** 2
    for source in blocks.vctl_noise:
        noise[source.name] = source.at(f_hz) * to_phase * high_pass

    # Ring phase noise
    ring = nearest_carrier(blocks, f_out_hz)
    noise["ring"] = ring.at(f_hz) * (f_out_hz / ring.carrier_hz) ** 2 * high_pass

    # Flop timing noise
    sigma_s = blocks.flop_sigma_ps * 1e-12
    input_s2_per_hz = sign_share * math.pi / 2 * sigma_s ** 2 * 2 / blocks.f_ref_hz
    noise["flop"] = ((2 * math.pi * f_out_hz) ** 2 * input_s2_per_hz
                     * np.abs(flop_transfer(params, f_hz)) ** 2)

    # Edge timing noise of the divider, the detector and the output buffer
    for source in blocks.timing_noise:
        noise[source.name] = ((2 * math.pi * f_out_hz) ** 2 * source.at(f_hz)
                              * timing_gain(params, source.name, f_hz))

    noise["total"] = sum(noise.values())
    return noise


def timing_gain(params, source, f_hz):
    """|transfer|^2 from a block's edge timing noise to the output's timing.

    The divider's edges enter where the reference does, the detector's reach
    the proportional path alone, and the buffer lies outside the loop.
    """
    f_hz = np.asarray(f_hz, dtype=float)
    if source == "divider":
        return np.abs(closed_loop(params, f_hz)) ** 2
    if source == "detector":
        return np.abs(detector_transfer(params, f_hz)) ** 2
    if source == "buffer":
        return np.ones_like(f_hz)
    raise ValueError(f"no path for timing noise of {source!r}")


def integrated_jitter_ps(f_hz, s_phi, f_out_hz):
    """rms jitter sqrt(integral of S_phi df) / (2 pi f_out), in ps, over the grid given."""
    f_hz = np.asarray(f_hz, dtype=float)
    power = np.trapezoid(np.asarray(s_phi) * f_hz, np.log(f_hz))
    return math.sqrt(power) / (2 * math.pi * f_out_hz) * 1e12


def rj_ps(blocks, ratio, trims, f_lo=1e5, f_hi=1e8, sign_share=1.0):
    """Random jitter from f_lo to f_hi, in total and per source.

    S_phi is one-sided and L = S_phi / 2, so rj = sqrt(2 integral of L df) /
    (2 pi f_out). Every figure is an estimate from simulated sensitivities and
    device noise, not a measurement of jitter. The ASAP7 cards have no noise
    section, so the device noise behind it uses BSIM-CMG's default flicker
    parameters.
    """
    if not 0 < f_lo < f_hi:
        raise ValueError(f"integration band {f_lo} to {f_hi} Hz is empty")
    points = max(int(POINTS_PER_DECADE * math.log10(f_hi / f_lo)), 2) + 1
    f_hz = np.geomspace(f_lo, f_hi, points)
    noise = output_noise(blocks, ratio, trims, f_hz, sign_share)
    f_out_hz = ratio * blocks.f_ref_hz
    by_source = {name: integrated_jitter_ps(f_hz, density, f_out_hz)
                 for name, density in noise.items() if name != "total"}
    return integrated_jitter_ps(f_hz, noise["total"], f_out_hz), by_source
