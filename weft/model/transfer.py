"""Loop transfer functions."""

import math

import control
import numpy as np
from scipy.optimize import brentq

from .loop import bang_bang_gain, pole_factors


# Integral path

def integral_gain(params):
    """DAC drift per cycle, per cycle, per ps of phase error (K_bb x step x LSB)."""
    if params.step_lsb == 0:
        return 0.0
    return bang_bang_gain(params.sigma_ps) * params.step_lsb * params.lsb_ps


def integral_zero_mhz(params):
    """Frequency where the integral path's gain meets the proportional gain."""
    return integral_gain(params) * params.f_ref_hz / (2 * math.pi * params.g_small) / 1e6


# Sampled paths, one step per reference cycle

def proportional_path(params):
    """Pump correction delivered within its cycle through the vctl pole, g (1 - a) z / (z - a)."""
    a, _ = pole_factors(params)
    return control.tf([params.g_small * (1 - a), 0], [1, -a], 1 / params.f_ref_hz)


def integral_path(params):
    """Accumulator seen through the latency, c z^-L / (1 - z^-1)."""
    shift = np.zeros(params.latency_cycles)
    shift[0] = 1
    return control.tf([integral_gain(params)], np.polymul([1, -1], shift), 1 / params.f_ref_hz)


def dac_path(params):
    """Share of each DAC step's drift delivered by the edge, 1 - r (1 - a)(1 - z^-1) / (1 - a z^-1)."""
    a, r = pole_factors(params)
    lag = r * (1 - a)
    return control.tf([1 - lag, lag - a], [1, -a], 1 / params.f_ref_hz)


def open_loop(params):
    """Sampled loop gain L(z), each cycle's correction summed into the phase."""
    delivered = proportional_path(params) + integral_path(params) * dac_path(params)
    return delivered * control.tf([1], [1, -1], 1 / params.f_ref_hz)


def error_transfer(params):
    """Phase error at the edges over reference phase, S(z) = 1 / (1 + L(z))."""
    return control.feedback(1, open_loop(params))


def pump_pole(params):
    """vctl pole, 1 / (1 + s / w_p)."""
    if params.pole_hz is None:
        return control.tf([1], [1])
    return control.tf([1], [1 / (2 * math.pi * params.pole_hz), 1])


def response(system, f_hz):
    """Complex gain of a python-control system at f_hz."""
    s = 2j * math.pi * np.asarray(f_hz, dtype=float)
    if control.isdtime(system, strict=True):
        return system(np.exp(s * system.dt))
    return system(s)


# Closed loop, continuous time

def delivery_kernels(params, f_hz):
    """Output phase per unit of each cycle's proportional and integral drive.

    The pump's charge moves the phase by a step through the vctl pole, and a
    DAC step moves the frequency, so its phase is a ramp through the same pole.
    """
    jwt = 2j * math.pi * np.asarray(f_hz, dtype=float) / params.f_ref_hz
    ramp = (1 - np.exp(-jwt)) / jwt
    pole = response(pump_pole(params), f_hz)
    proportional = params.g_small * pole / jwt
    integral = response(integral_path(params), f_hz) * ramp * pole / jwt
    return proportional, integral


def closed_loop(params, f_hz):
    """Output phase over reference phase at f_hz, H(f) = K(f) S(z).

    The sampled loop S(z) is shaped by the way each cycle's correction is
    delivered between edges (K, a step through the vctl pole for the pump and a
    ramp for the DAC), which is what an oscillator phase measurement sees.
    """
    proportional, integral = delivery_kernels(params, f_hz)
    return (proportional + integral) * response(error_transfer(params), f_hz)


def ring_transfer(params, f_hz):
    """Output phase over the ring's own phase, 1 - H(f), neglecting aliasing above f_ref/2."""
    return 1 - closed_loop(params, f_hz)


def flop_transfer(params, f_hz):
    """Output phase over the flop's timing noise, which drives the integral path alone.

    The noise n adds to the error at the sign, so the output moves by
    K_I(f) n, less H(f) L_I(z) n as the loop corrects what the integral
    path's sampled response puts on the edges.
    """
    _, integral = delivery_kernels(params, f_hz)
    integral_sampled = (integral_path(params) * dac_path(params)
                        * control.tf([1], [1, -1], 1 / params.f_ref_hz))
    return integral - closed_loop(params, f_hz) * response(integral_sampled, f_hz)


def detector_transfer(params, f_hz):
    """Output phase over the pump pulses' timing noise, which drives the proportional path alone.

    It has the form of the flop's transfer with the proportional path in place
    of the integral path.
    """
    proportional, _ = delivery_kernels(params, f_hz)
    proportional_sampled = proportional_path(params) * control.tf([1], [1, -1], 1 / params.f_ref_hz)
    return proportional - closed_loop(params, f_hz) * response(proportional_sampled, f_hz)


def closed_loop_poles(params):
    """Poles of the sampled closed loop in z.

    The characteristic equation is multiplied out in w = 1/z from
    z - 1 + G(z) = 0, with G the correction delivered per cycle per ps of error.
    """
    a, r = pole_factors(params)
    g = params.g_small
    c = integral_gain(params)
    w = np.polynomial.Polynomial([0, 1])
    one = np.polynomial.Polynomial([1])
    if c == 0:
        characteristic = (one - w) * (one - a * w) + g * (1 - a) * w
    else:
        pole_shaping = (one - a * w) - r * (1 - a) * (one - w)
        characteristic = ((one - w) ** 2 * (one - a * w) + g * (1 - a) * w * (one - w)
                          + c * w ** (params.latency_cycles + 1) * pole_shaping)
    coefficients = characteristic.coef
    while coefficients.size > 1 and coefficients[-1] == 0:
        coefficients = coefficients[:-1]
    return np.roots(coefficients)


def check_stable(params):
    poles = closed_loop_poles(params)
    largest = float(np.max(np.abs(poles)))
    if largest >= 1:
        raise ValueError(f"the linearised loop is unstable (pole at |z| = {largest:.3f})")


def frequency_grid(params, points=4000):
    return np.geomspace(1e3, params.f_ref_hz / 2, points)


def bandwidth_mhz(params):
    """-3 dB frequency of the closed loop."""
    check_stable(params)
    f_hz = frequency_grid(params)

    # Find the first fall through -3 dB
    level = 1 / math.sqrt(2)
    magnitude = np.abs(closed_loop(params, f_hz))
    below = np.nonzero(magnitude < level)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the closed loop does not fall through -3 dB below f_ref/2")
    i = below[0]

    # Refine between the grid points
    crossing = brentq(lambda f: abs(closed_loop(params, f)) - level, f_hz[i - 1], f_hz[i],
                      xtol=1.0)
    return crossing / 1e6


def peaking_db(params):
    """Largest closed-loop gain above 0 dB."""
    check_stable(params)
    magnitude = np.abs(closed_loop(params, frequency_grid(params)))
    return float(max(20 * math.log10(np.max(magnitude)), 0.0))


def spur_estimate_dbc(params):
    """Reference spur left by the flop's offset: 20 log10(f_out g dt |H_p(f_ref)|)."""
    if params.pole_hz is None:
        pole_gain = 1.0
    else:
        pole_gain = 1 / math.hypot(1, params.f_ref_hz / params.pole_hz)
    beta_half = params.f_out_hz * params.g_small * abs(params.offset_ps) * 1e-12 * pole_gain
    if beta_half == 0:
        raise ValueError("no offset, so no spur to estimate")
    return 20 * math.log10(beta_half)
