"""Phase-domain loop model."""

import math
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

from weft import blockfile, model

F_REF_HZ = 312.5e6
OPEN_INTEGRAL = dict(step_lsb=0.0, acquire_steps_lsb=(), acquire_changes=())


def coarse_loop(step_lsb):
    return model.LoopParams(g=0.36, latency_cycles=3, lsb_ps=0.78, step_lsb=step_lsb)


def test_limit_cycle_whole_lsb_step():
    params = coarse_loop(1.0)
    swing_ps = model.limit_cycle_ps(params)
    swing_lsb = model.dac_swing_lsb(params)
    print(f"whole-LSB step: limit cycle {swing_ps:.1f} ps, DAC swing {swing_lsb} LSB")
    assert swing_ps == pytest.approx(16, abs=3)
    assert swing_lsb > 4


def test_limit_cycle_fine_step():
    params = coarse_loop(1 / 32)
    swing_ps = model.limit_cycle_ps(params)
    swing_lsb = model.dac_swing_lsb(params)
    print(f"1/32-LSB step: limit cycle {swing_ps:.2f} ps, DAC swing {swing_lsb} LSB")
    assert 0.5 < swing_ps < 4
    assert swing_lsb <= 2


def test_bandwidth_of_sampled_proportional_loop():
    for g in (0.36, 0.29, 0.18):
        params = model.LoopParams(g=g, pole_hz=None, **OPEN_INTEGRAL)
        expected = -math.log(1 - g) * F_REF_HZ / (2 * math.pi) / 1e6
        found = model.bandwidth_mhz(params)
        print(f"g {g}: {found:.3f} MHz against {expected:.3f} MHz")
        assert found == pytest.approx(expected, rel=1e-3)
        assert model.peaking_db(params) == pytest.approx(0.0, abs=1e-6)
    assert model.bandwidth_mhz(model.LoopParams(g=0.36, pole_hz=None, **OPEN_INTEGRAL)) \
        == pytest.approx(22.2, abs=0.05)


def test_step_response_without_pole():
    params = model.LoopParams(g=0.36, pole_hz=None, **OPEN_INTEGRAL)
    run = model.simulate(params, 20, phase0_ps=200.0)
    print(f"phase after 5 cycles {run.phase_ps[5]:.3f} ps")
    assert run.phase_ps == pytest.approx(200.0 * 0.64 ** np.arange(20), rel=1e-9)
    late = model.simulate(params, 5, phase0_ps=-200.0)
    assert late.phase_ps[1] == pytest.approx(-128.0)


def test_step_response_with_pole_matches_characteristic_roots():
    params = model.LoopParams(g=0.29, **OPEN_INTEGRAL)
    a = math.exp(-2 * math.pi * 100e6 / F_REF_HZ)
    roots = np.sort(np.roots([1, -(1 + a - 0.29 * (1 - a)), a]).real)
    poles = np.sort(model.closed_loop_poles(params).real)
    print(f"poles {poles}, textbook {roots}")
    assert poles == pytest.approx(roots, rel=1e-9)

    # Decay of the simulated step at the dominant root
    run = model.simulate(params, 40, phase0_ps=200.0)
    ratios = run.phase_ps[21:31] / run.phase_ps[20:30]
    assert ratios == pytest.approx(roots[-1], rel=1e-6)
    assert run.phase_ps[1] == pytest.approx(200 * (1 - 0.29 * (1 - a)))


def test_pole_and_integral_path_in_bandwidth():
    proportional = model.LoopParams(g=0.29, **OPEN_INTEGRAL)
    full = model.LoopParams(g=0.29, latency_cycles=2)
    quiet = replace(full, sigma_ps=2.0)
    bandwidths = [model.bandwidth_mhz(p) for p in (proportional, full, quiet)]
    peaks = [model.peaking_db(p) for p in (proportional, full, quiet)]
    print(f"bandwidths {np.round(bandwidths, 2)} MHz, peaking {np.round(peaks, 2)} dB")
    assert 17.0 < bandwidths[0] < 19.0
    assert peaks[0] < 0.05
    assert peaks[1] > peaks[2] > peaks[0]
    assert model.integral_zero_mhz(full) == pytest.approx(2 * model.integral_zero_mhz(quiet))


def test_whole_lsb_linearised_loop_is_unstable():
    params = replace(coarse_loop(1.0), sigma_ps=1.0)
    largest = np.max(np.abs(model.closed_loop_poles(params)))
    print(f"largest pole {largest:.3f}")
    assert largest > 1
    with pytest.raises(ValueError):
        model.bandwidth_mhz(params)
    with pytest.raises(ValueError):
        model.peaking_db(params)


def test_detector_slope_sets_small_signal_gain():
    halved = model.LoopParams(g=0.58, detector_slope=0.5, pole_hz=None, **OPEN_INTEGRAL)
    plain = model.LoopParams(g=0.29, pole_hz=None, **OPEN_INTEGRAL)
    assert model.bandwidth_mhz(halved) == pytest.approx(model.bandwidth_mhz(plain), rel=1e-6)

    # Check the charge is continuous at the knee and steeper beyond it
    inside = model.detector_charge_ps(halved, 25.0)
    outside = model.detector_charge_ps(halved, 25.0 + 1e-6)
    assert inside == pytest.approx(0.58 * 0.5 * 25.0)
    assert outside == pytest.approx(inside, abs=1e-5)
    assert model.detector_charge_ps(halved, -125.0) == pytest.approx(-(7.25 + 0.58 * 100))


def test_integral_path_tracks_drift_both_ways():
    for drift_lsb in (12.3, -12.3):
        params = model.LoopParams(sigma_ps=0.0)
        run = model.simulate(params, 1500, phase0_ps=0.0, drift0_ps=drift_lsb * 0.8)
        code = float(np.mean(run.code_lsb[-256:]))
        phase = float(np.mean(run.phase_ps[-256:]))
        print(f"drift {drift_lsb} LSB: code {code:.2f}, phase {phase:.2f} ps")
        assert code == pytest.approx(460 + drift_lsb, abs=1.0)
        assert abs(phase) < 1.5


def test_offset_moves_the_settled_phase():
    for offset in (5.0, -5.0):
        params = model.LoopParams(sigma_ps=0.3, offset_ps=offset)
        run = model.simulate(params, 2000, phase0_ps=100.0, drift0_ps=3.3, seed=7)
        phase = float(np.mean(run.phase_ps[-512:]))
        print(f"offset {offset} ps: settled phase {phase:.2f} ps")
        assert phase == pytest.approx(offset, abs=1.0)


def test_acquisition_step_schedule():
    params = model.LoopParams(sigma_ps=0.0)
    run = model.simulate(params, 400, phase0_ps=150.0, drift0_ps=20 * 0.8)

    # Replay the schedule from the flop's decisions
    changes, previous, turn, centred = 0, 0, None, 0
    for n in range(params.latency_cycles, 400):
        decision = run.sign[n - params.latency_cycles]
        reversal = previous and decision != previous and changes < 8
        previous = decision
        if reversal:
            changes += 1
            code = int(run.code_lsb[n - 1])
            if changes in (4, 8):
                # The step changes from the middle of the last two turns
                assert run.step_lsb[n] == 0, f"edge {n}"
                assert run.code_lsb[n] == (turn + code) // 2 + 0.5, f"edge {n}"
                centred += 1
                turn = code
                continue
            turn = code
        expected = 8.0 if changes < 4 else 1.0 if changes < 8 else 1 / 32
        assert run.step_lsb[n] == expected, f"edge {n}"
        assert run.code_lsb[n] - run.code_lsb[n - 1] == pytest.approx(decision * expected)
    print(f"{changes} sign changes, {centred} centrings, final code {run.code_lsb[-1]:.4f}")
    assert changes == 8
    assert centred == 2
    assert np.all(run.step_lsb[:params.latency_cycles] == 0)


def test_centring_lands_between_the_last_two_turns():
    params = model.LoopParams(sigma_ps=0.0, acquire_steps_lsb=(8.0,), acquire_changes=(2,))
    run = model.simulate(params, 200, phase0_ps=150.0, drift0_ps=20 * 0.8, code0=460.0)
    centred = np.flatnonzero((run.step_lsb == 0) & (np.arange(200) >= params.latency_cycles))
    assert centred.size == 1
    n = centred[0]
    turns = np.flatnonzero(np.diff(run.sign[:n - params.latency_cycles + 1]) != 0)
    print(f"centred at edge {n} to {run.code_lsb[n]}, turns after edges {turns}")
    assert turns.size == 2
    assert run.code_lsb[n] != run.code_lsb[n - 1]
    assert min(run.code_lsb[:n]) < run.code_lsb[n] < max(run.code_lsb[:n])


def test_fixed_step_and_latency():
    params = model.LoopParams(sigma_ps=0.0, latency_cycles=3, step_lsb=1.0,
                              acquire_steps_lsb=(), acquire_changes=())
    run = model.simulate(params, 10, phase0_ps=-40.0, code0=300.5)
    assert run.sign[0] == -1
    assert run.code_lsb[:3] == pytest.approx([300.5] * 3)
    assert run.code_lsb[3] == pytest.approx(299.5)
    assert run.dac_code[3] == 299
    assert set(run.step_lsb[3:]) == {1.0}


def test_dac_step_reaches_the_oscillator_through_the_pole():
    params = model.LoopParams(sigma_ps=0.0, latency_cycles=1, offset_ps=-1.0, step_lsb=1.0,
                              acquire_steps_lsb=(), acquire_changes=())
    run = model.simulate(params, 3, phase0_ps=0.0)
    a = math.exp(-2 * math.pi * 100e6 / F_REF_HZ)
    r = F_REF_HZ / (2 * math.pi * 100e6)
    print(f"first cycle after a DAC step: {run.phase_ps[2]:.4f} ps")
    assert run.dac_code[1] - run.dac_code[0] == 1
    assert run.phase_ps[1] == 0.0
    assert run.phase_ps[2] == pytest.approx(-0.8 * (1 - r * (1 - a)))
    direct = model.simulate(replace(params, pole_hz=None), 3, phase0_ps=0.0)
    assert direct.phase_ps[2] == pytest.approx(-0.8)


def test_integral_latency_in_the_characteristic_equation():
    for latency in (2, 3):
        params = model.LoopParams(g=0.29, pole_hz=None, latency_cycles=latency, sigma_ps=1.5)
        c = math.sqrt(2 / math.pi) / 1.5 * 0.8 / 32

        # Roots of z^(L-1) (z - 1) (z - 1 + g) + c = 0
        polynomial = np.polymul(np.polymul([1, -1], [1, -0.71]), [1] + [0] * (latency - 1))
        polynomial[-1] += c
        expected = np.sort_complex(np.roots(polynomial))
        poles = np.sort_complex(model.closed_loop_poles(params))
        print(f"latency {latency}: |z| up to {np.max(np.abs(poles)):.4f}")
        assert poles == pytest.approx(expected, abs=1e-9)


def test_closed_loop_matches_a_time_domain_run():
    params = model.LoopParams(g=0.29, latency_cycles=2, sigma_ps=1.0)
    a, r = model.pole_factors(params)
    g, c = params.g, model.integral_gain(params)
    within = np.arange(32) / 32

    for cycles_per_period in (40, 12):
        f_hz = F_REF_HZ / cycles_per_period
        settle, periods = 1200, 12
        theta, stored, drive, errors, output = 0.0, 0.0, 0.0, [], []

        # Run the linearised loop with a 1 ps reference modulation
        for n in range(settle + periods * cycles_per_period):
            errors.append(theta - math.sin(2 * math.pi * n / cycles_per_period))
            step = c * errors[n - 2] if n >= 2 else 0.0
            stored += g * errors[n] - step * r
            drive += step
            if n >= settle:
                ramp = drive * within + stored * (1 - np.exp(-within / r))
                output.append(theta - ramp)
            theta -= drive + (1 - a) * stored
            stored *= a

        # Project the output phase onto the modulation
        output = np.concatenate(output)
        t = settle + np.arange(output.size) / 32
        tone = 2j * np.mean(output * np.exp(-2j * math.pi * t / cycles_per_period))
        expected = model.closed_loop(params, f_hz)
        print(f"{f_hz / 1e6:.2f} MHz: run {abs(tone):.4f}, model {abs(expected):.4f}")
        assert tone == pytest.approx(expected, abs=0.01)


def test_accumulator_saturates_at_both_rails():
    params = model.LoopParams(sigma_ps=0.0)
    high = model.simulate(params, 600, phase0_ps=1.0, drift0_ps=800.0, code0=1000.0)
    low = model.simulate(params, 600, phase0_ps=-1.0, drift0_ps=-800.0, code0=20.0)
    print(f"rails {high.code_lsb[-1]} and {low.code_lsb[-1]}")
    assert high.code_lsb[-1] == 1023 + 31 / 32
    assert high.dac_code.max() == 1023 and np.all(np.diff(high.code_lsb) >= 0)
    assert low.code_lsb[-1] == 0.0
    assert low.dac_code.min() == 0 and np.all(np.diff(low.code_lsb) <= 0)


def test_noise_is_seeded():
    params = model.LoopParams(sigma_ps=2.0)
    first = model.simulate(params, 300, phase0_ps=10.0, seed=3)
    again = model.simulate(params, 300, phase0_ps=10.0, seed=3)
    other = model.simulate(params, 300, phase0_ps=10.0, seed=4)
    assert np.array_equal(first.phase_ps, again.phase_ps)
    assert not np.array_equal(first.sign, other.sign)


def test_spur_estimate():
    params = model.LoopParams(g=0.36, offset_ps=5.0)
    expected = 20 * math.log10(5e9 * 0.36 * 5e-12 / math.hypot(1, 3.125))
    spur = model.spur_estimate_dbc(params)
    print(f"spur {spur:.2f} dBc")
    assert spur == pytest.approx(expected, abs=1e-9)
    assert spur == pytest.approx(-51.2, abs=0.1)
    doubled = model.spur_estimate_dbc(replace(params, offset_ps=-10.0))
    assert doubled - spur == pytest.approx(20 * math.log10(2))
    with pytest.raises(ValueError):
        model.spur_estimate_dbc(replace(params, offset_ps=0.0))


def test_block_measurements_to_parameters():
    assert model.proportional_gain(1.16, 50.0, 200.0) == pytest.approx(0.29)
    assert model.ripple_pole_hz(628.3185, 1000.0) == pytest.approx(100e6, rel=1e-6)
    assert model.lsb_drift_ps(F_REF_HZ, 2.5e-4) == pytest.approx(0.8)
    assert model.bang_bang_gain(2.0) == pytest.approx(0.3989, rel=1e-3)

    # Build parameters from a corner's presets
    presets = SimpleNamespace(g=0.31, pole_hz=95e6, lsb_ps=0.75)
    params = model.from_presets(presets, latency_cycles=3)
    assert (params.g, params.pole_hz, params.lsb_ps, params.latency_cycles) == \
        (0.31, 95e6, 0.75, 3)
    with pytest.raises(TypeError):
        model.from_presets(presets, trim=5)
    with pytest.raises(ValueError):
        model.from_presets(SimpleNamespace(g=math.nan, pole_hz=95e6, lsb_ps=0.75))


def test_bad_parameters_fail():
    for bad in (dict(g=0.0), dict(g=1.0), dict(g=math.nan), dict(latency_cycles=0),
                dict(lsb_ps=0.0), dict(sigma_ps=-1.0), dict(pole_hz=0.0),
                dict(step_lsb=1 / 64), dict(acquire_changes=(8, 4)),
                dict(acquire_steps_lsb=(8.0,))):
        with pytest.raises(ValueError):
            model.LoopParams(**bad)
    assert model.LoopParams(step_lsb=1 / 64, fraction_bits=6).step_units(1 / 64) == 1
    with pytest.raises(ValueError):
        model.bang_bang_gain(0.0)


def test_bad_run_arguments_fail():
    params = model.LoopParams()
    for bad in (dict(cycles=0, phase0_ps=0.0), dict(cycles=10, phase0_ps=math.nan),
                dict(cycles=10, phase0_ps=0.0, drift0_ps=math.inf),
                dict(cycles=10, phase0_ps=0.0, code0=1024.0),
                dict(cycles=10, phase0_ps=0.0, code0=-1.0)):
        with pytest.raises(ValueError):
            model.simulate(params, **bad)


# DAC step and its limit cycle

BLOCKS_CASE = Path(__file__).resolve().parent / "cases" / "blocks_tt.json"
TRIMS = (8,) * 16


def case_blocks():
    return blockfile.read(BLOCKS_CASE).blocks


def test_stepped_levels_known_answer():
    levels = np.array(model.stepped_levels_lsb(29.0, 461))
    print(f"levels 459 to 462: {levels[459:463]}")
    assert levels[:461] == pytest.approx(np.arange(461))
    assert levels[461] - levels[460] == pytest.approx(29.0)
    assert levels[1023] == pytest.approx(1023 + 28.0)
    assert np.argmax(np.diff(levels)) + 1 == 461


@pytest.mark.parametrize("step_lsb, code", [(0.0, 461), (-2.0, 461), (math.nan, 461),
                                            (4.0, 0), (4.0, 1024), (4.0, 460.5)])
def test_garbled_step_fails(step_lsb, code):
    print(f"step {step_lsb} LSB into code {code} must fail")
    with pytest.raises(ValueError):
        model.stepped_levels_lsb(step_lsb, code)


def test_loop_drives_the_dac_levels():
    print("a 5 LSB step two codes up takes 4 LSB more drift off the phase from cycle 3 on")
    params = model.LoopParams(g=0.3, pole_hz=None, latency_cycles=1, lsb_ps=0.8,
                              acquire_steps_lsb=(1.0,), acquire_changes=(100,), sigma_ps=0.0)
    uniform = model.simulate(params, 6, phase0_ps=1000.0, code0=460.5)
    stepped = model.simulate(replace(params, dac_levels_lsb=model.stepped_levels_lsb(5.0, 462)),
                             6, phase0_ps=1000.0, code0=460.5)
    gap = stepped.phase_ps - uniform.phase_ps
    print(f"phase gap per cycle: {np.round(gap, 4)}")
    assert list(stepped.dac_code[:4]) == [460, 461, 462, 463]
    assert gap[:3] == pytest.approx(0.0, abs=1e-9)
    assert gap[3] == pytest.approx(-4 * 0.8)
    assert gap[4] == pytest.approx(-(2 - 0.3) * 4 * 0.8)


def test_dac_levels_of_the_wrong_length_fail():
    with pytest.raises(ValueError):
        model.LoopParams(dac_levels_lsb=tuple(range(512)))
    with pytest.raises(ValueError):
        model.LoopParams(dac_levels_lsb=(math.nan,) * 1024)


def tone(f_hz, amplitude_ps, cycles=32768):
    return amplitude_ps * np.sin(2 * math.pi * f_hz / F_REF_HZ * np.arange(cycles) + 0.3)


def test_band_rms_keeps_tones_inside_the_band():
    print("3 ps at 10.3 MHz inside, 5 ps at 40 kHz and 2 ps at 130 MHz outside")
    phase = tone(10.3e6, 3.0) + tone(40e3, 5.0) + tone(130e6, 2.0) + 7.0
    found = model.band_rms_ps(phase, F_REF_HZ)
    print(f"band rms {found:.4f} ps against {3 / math.sqrt(2):.4f}")
    assert found == pytest.approx(3 / math.sqrt(2), rel=0.02)
    wide = model.band_rms_ps(phase, F_REF_HZ, f_hi=F_REF_HZ / 2)
    assert wide == pytest.approx(math.sqrt(13 / 2), rel=0.02)


@pytest.mark.parametrize("phase", [np.array([]), np.array([1.0]), np.full(32768, math.nan),
                                   np.zeros(1000)])
def test_band_rms_of_a_missing_or_short_record_fails(phase):
    with pytest.raises(ValueError):
        model.band_rms_ps(phase, F_REF_HZ)


def test_band_rms_band_must_fit_below_nyquist():
    with pytest.raises(ValueError):
        model.band_rms_ps(tone(10e6, 1.0), F_REF_HZ, f_lo=1e5, f_hi=200e6)
    with pytest.raises(ValueError):
        model.band_rms_ps(tone(10e6, 1.0), F_REF_HZ, f_lo=1e8, f_hi=1e5)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_tone_in_both_orders(order):
    tones = [tone(17.3e6, 4.0), tone(5.1e6, 1.5)]
    phase = tones[order[0]] + tones[order[1]]
    found = model.largest_tone_hz(phase, F_REF_HZ)
    print(f"largest tone {found / 1e6:.3f} MHz")
    assert found == pytest.approx(17.3e6, abs=2 * F_REF_HZ / 32768)
    with pytest.raises(ValueError):
        model.largest_tone_hz(np.zeros(100), F_REF_HZ)


def test_sign_gain_without_dither_is_the_gaussian_one():
    for sigma in (0.5, 2.0):
        found = model.sign_gain_per_ps(np.zeros(100), sigma)
        print(f"sigma {sigma} ps: gain {found:.4f} / ps")
        assert found == pytest.approx(model.bang_bang_gain(sigma), rel=1e-9)
        assert model.gaussian_sigma_ps(found) == pytest.approx(sigma, rel=1e-9)
        assert model.sign_random_share(np.zeros(100), sigma) == pytest.approx(1.0)


def test_sign_gain_of_a_square_limit_cycle_comes_from_its_crossings():
    print("edges alternating at +-20 ps, far outside 0.5 ps of noise, give a gain of 1/20")
    phase = np.tile([20.0, -20.0], 500)
    assert model.sign_gain_per_ps(phase, 0.5) == pytest.approx(1 / 20, rel=0.01)
    share = model.sign_random_share(phase, 0.5)
    print(f"random share {share:.4f}")
    assert 0 < share < 0.05


def test_sign_gain_of_a_triangular_limit_cycle():
    print("a triangle of 40 ps peak to peak, 40 edges a period, gives 2/40")
    rising = np.linspace(-20.0, 20.0, 21)
    phase = np.tile(np.concatenate([rising, rising[-2:0:-1]]), 200)
    assert model.sign_gain_per_ps(phase, 0.3) == pytest.approx(2 / 40, rel=0.02)


def test_sign_gain_follows_the_offset():
    print("a phase held 5 ps late is at the threshold only when the offset is +5 ps")
    phase = np.full(100, 5.0)
    assert model.sign_gain_per_ps(phase, 1.0, offset_ps=5.0) == \
        pytest.approx(model.bang_bang_gain(1.0))
    assert model.sign_gain_per_ps(phase, 1.0, offset_ps=-5.0) < 1e-20


@pytest.mark.parametrize("sigma", [0.0, -1.0, math.nan])
def test_sign_gain_without_noise_fails(sigma):
    with pytest.raises(ValueError):
        model.sign_gain_per_ps(np.zeros(10), sigma)
    with pytest.raises(ValueError):
        model.sign_random_share(np.zeros(10), sigma)
    with pytest.raises(ValueError):
        model.sign_gain_per_ps(np.array([0.0, math.nan]), 1.0)
    with pytest.raises(ValueError):
        model.gaussian_sigma_ps(sigma)


def test_sign_share_scales_the_flop_noise():
    blocks = case_blocks()
    _, full = model.rj_ps(blocks, 13, TRIMS)
    _, quarter = model.rj_ps(blocks, 13, TRIMS, sign_share=0.25)
    print(f"flop part {full['flop']:.4f} ps, a quarter of its variance {quarter['flop']:.4f} ps")
    assert quarter["flop"] == pytest.approx(full["flop"] / 2, rel=1e-9)
    assert quarter["ring"] == pytest.approx(full["ring"], rel=1e-9)
    with pytest.raises(ValueError):
        model.rj_ps(blocks, 13, TRIMS, sign_share=1.5)


def test_step_jitter_grows_with_the_step():
    blocks = case_blocks()
    small = model.step_jitter(blocks, 13, TRIMS, 1.0, 0.86)
    large = model.step_jitter(blocks, 13, TRIMS, 8.0, 0.86)
    for found in (small, large):
        print(f"{found['rj_ps']:.2f} ps = {found['noise_ps']:.2f} random and "
              f"{found['limit_cycle_ps']:.2f} from {found['pp_ps']:.1f} ps pp near "
              f"{found['tone_hz'] / 1e6:.1f} MHz")
        assert found["rj_ps"] == pytest.approx(math.hypot(found["noise_ps"],
                                                          found["limit_cycle_ps"]))
        assert 5e6 < found["tone_hz"] < 50e6
    assert large["limit_cycle_ps"] / small["limit_cycle_ps"] == pytest.approx(8.0, rel=0.1)
    assert large["pp_ps"] / small["pp_ps"] == pytest.approx(8.0, rel=0.1)
    assert large["sign_sigma_ps"] > 3 * small["sign_sigma_ps"]
    assert large["rj_ps"] > small["rj_ps"]


@pytest.mark.parametrize("positions", [(0.1, 0.5), (0.5, 0.1)])
def test_step_jitter_keeps_the_worst_position_in_both_orders(positions):
    blocks = case_blocks()
    found = model.step_jitter(blocks, 13, TRIMS, 4.0, 0.86, positions=positions)
    alone = [model.step_jitter(blocks, 13, TRIMS, 4.0, 0.86, positions=(position,))["rj_ps"]
             for position in positions]
    print(f"positions {positions}: {alone}, kept {found['position']}")
    assert alone[positions.index(0.5)] > alone[positions.index(0.1)]
    assert found["position"] == 0.5
    assert found["rj_ps"] == pytest.approx(max(alone))


@pytest.mark.parametrize("change", [dict(step_lsb=0.0), dict(noise_sigma_ps=0.0),
                                    dict(positions=()), dict(positions=(1.0,))])
def test_step_jitter_refuses_garbled_input(change):
    values = dict(step_lsb=4.0, noise_sigma_ps=0.86, positions=(0.5,))
    values.update(change)
    with pytest.raises(ValueError):
        model.step_jitter(case_blocks(), 13, TRIMS, values["step_lsb"], values["noise_sigma_ps"],
                          positions=values["positions"])
