"""Model transfer functions."""

import math

import numpy as np
import pytest

from weft import model

F_REF_HZ = 312.5e6
OPEN_INTEGRAL = dict(step_lsb=0.0, acquire_steps_lsb=(), acquire_changes=())


def sampled_bw_mhz(g):
    return -math.log(1 - g) * F_REF_HZ / (2 * math.pi) / 1e6


def test_proportional_loop_bandwidth_without_pole():
    params = model.LoopParams(g=0.36, pole_hz=None, **OPEN_INTEGRAL)
    bw_mhz = model.bandwidth_mhz(params)
    print(f"g 0.36, no pole: {bw_mhz:.3f} MHz against -ln(1 - g) f_ref / 2 pi "
          f"= {sampled_bw_mhz(0.36):.3f} MHz")
    assert bw_mhz == pytest.approx(22.20, abs=0.02)
    assert bw_mhz == pytest.approx(sampled_bw_mhz(0.36), rel=1e-3)

    # Rule out the continuous-time formula g f_ref / 2 pi
    assert bw_mhz > 1.2 * 0.36 * F_REF_HZ / (2 * math.pi) / 1e6


def test_proportional_loop_bandwidth_with_pole():
    params = model.LoopParams(g=0.29, pole_hz=100e6, **OPEN_INTEGRAL)
    bw_mhz = model.bandwidth_mhz(params)
    peak_db = model.peaking_db(params)
    print(f"g 0.29, 100 MHz pole: {bw_mhz:.3f} MHz, peaking {peak_db:.3f} dB")
    assert bw_mhz == pytest.approx(18.0, abs=0.5)
    assert bw_mhz > sampled_bw_mhz(0.29)
    assert peak_db < 0.05


def test_integral_zero_at_the_default_step():
    for sigma_ps, zero_mhz in ((2.0, 1.7105), (1.0, 3.4210)):
        params = model.LoopParams(g=0.29, sigma_ps=sigma_ps)
        expected = (math.sqrt(2 / math.pi) / sigma_ps * 0.8 / 32
                    * F_REF_HZ / (2 * math.pi * 0.29) / 1e6)
        found = model.integral_zero_mhz(params)
        bw_mhz = model.bandwidth_mhz(params)
        print(f"sigma_t {sigma_ps} ps: integral zero {found:.3f} MHz, f_bw {bw_mhz:.2f} MHz, "
              f"peaking {model.peaking_db(params):.2f} dB")
        assert found == pytest.approx(expected, rel=1e-9)
        assert found == pytest.approx(zero_mhz, rel=1e-4)

    # Check the zero against f_bw / 10 with 2 ps at the flop
    quiet = model.LoopParams(g=0.29, sigma_ps=2.0)
    assert model.integral_zero_mhz(quiet) < model.bandwidth_mhz(quiet) / 10

    # Check the whole-LSB step puts the zero far above
    coarse = model.LoopParams(g=0.29, sigma_ps=2.0, step_lsb=1.0)
    assert model.integral_zero_mhz(coarse) == pytest.approx(32 * 1.7105, rel=1e-4)


def test_python_control_loop_matches_the_characteristic_equation():
    params = model.LoopParams(g=0.29, latency_cycles=3, sigma_ps=1.5)
    a, r = model.pole_factors(params)
    c = model.integral_gain(params)
    f_hz = np.geomspace(1e5, 1.5e8, 7)
    z = np.exp(2j * math.pi * f_hz / F_REF_HZ)

    # Write S(z) = (z - 1) / (z - 1 + G(z)) out by hand
    delivered = (0.29 * (1 - a) * z / (z - a)
                 + c / (z ** 2 * (z - 1)) * (1 - r * (1 - a) * (z - 1) / (z - a)))
    expected = (z - 1) / (z - 1 + delivered)
    found = model.response(model.error_transfer(params), f_hz)
    print(f"|S| at {np.round(f_hz / 1e6, 2)} MHz: {np.round(np.abs(found), 4)}")
    assert found == pytest.approx(expected, rel=1e-9)

    # Check the closed loop's poles are those of the sampled loop
    poles = model.closed_loop_poles(params)
    assert poles.size == 5
    assert np.all(np.abs(model.error_transfer(params)(poles, warn_infinite=False)) > 1e6)


def test_ring_noise_is_high_passed():
    params = model.LoopParams(g=0.36, pole_hz=None, **OPEN_INTEGRAL)
    bw_hz = sampled_bw_mhz(0.36) * 1e6
    f_hz = np.array([1e5, 1e6, bw_hz, 1e8])
    found = np.abs(model.ring_transfer(params, f_hz)) ** 2
    first_order = f_hz ** 2 / (f_hz ** 2 + bw_hz ** 2)
    print(f"|1 - H|^2 over first order: {np.round(found / first_order, 4)}")
    assert found == pytest.approx(first_order, rel=0.05)
    assert found[0] < 1e-4


def test_flop_noise_reaches_the_output_through_the_integral_path():
    params = model.LoopParams(g=0.29, pole_hz=None, sigma_ps=2.0)
    zero_hz = model.integral_zero_mhz(params) * 1e6
    low = abs(model.flop_transfer(params, 1e3))
    above_zero = abs(model.flop_transfer(params, 3 * zero_hz))
    print(f"flop to output: {low:.4f} at 1 kHz, {above_zero:.4f} at 3 f_zero")

    # Expect 1 - g/2 at DC, the mean of the sawtooth from n to (1 - g) n that an offset leaves
    assert low == pytest.approx(1 - 0.29 / 2, abs=2e-3)
    assert above_zero == pytest.approx(1 / 3, rel=0.1)

    # Check an open integral path passes no flop noise
    assert model.flop_transfer(model.LoopParams(**OPEN_INTEGRAL), 1e6) == 0
