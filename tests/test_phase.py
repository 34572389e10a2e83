"""Loop figures from edge times."""

import math

import numpy as np
import pytest

from weft import phase
from weft.wave import WaveError

F_REF_HZ = 312.5e6
T_REF_S = 1 / F_REF_HZ


def reference(cycles=40, start=1e-9):
    return start + np.arange(cycles) * T_REF_S


def modulated_edges(beta, ratio=16, cycles=40, harmonic=1, start_rad=0.7):
    """Oscillator edges whose phase carries beta sin(2 pi harmonic f_ref t)."""
    f_out = ratio * F_REF_HZ
    count = np.arange(cycles * ratio, dtype=float)
    t = count / f_out
    for _ in range(8):
        swing = beta * np.sin(2 * math.pi * harmonic * F_REF_HZ * t + start_rad)
        t = (count - swing / (2 * math.pi)) / f_out
    return 2e-9 + t


def quiet_window(cycles=40):
    errors = np.full(cycles, 3e-12)
    slips = np.zeros(cycles, dtype=bool)
    codes = np.full(cycles, 460.25)
    return errors, slips, codes


def test_late_divided_clock_is_positive():
    ref = reference()
    errors, slips = phase.phase_errors(ref, ref + 10e-12)
    print(f"late: {errors[0] * 1e12:.3f} ps")
    assert errors * 1e12 == pytest.approx(np.full(ref.size, 10.0))
    assert not np.any(slips)
    errors, slips = phase.phase_errors(ref, ref - 25e-12)
    assert errors * 1e12 == pytest.approx(np.full(ref.size, -25.0))
    assert not np.any(slips)


def test_missing_and_extra_edges_are_slips():
    ref = reference()
    fb = np.delete(ref + 40e-12, 12)
    errors, slips = phase.phase_errors(ref, fb)
    print(f"slips at {np.nonzero(slips)[0]}")
    assert list(np.nonzero(slips)[0]) == [12]
    assert errors[11] * 1e12 == pytest.approx(40.0)

    # Add a second edge to one window
    fb = np.sort(np.append(ref + 40e-12, ref[20] + 0.3 * T_REF_S))
    _, slips = phase.phase_errors(ref, fb)
    assert list(np.nonzero(slips)[0]) == [20]

    # Leave edges beyond the first and last half cycles out
    fb = np.concatenate(([ref[0] - 0.6 * T_REF_S], ref + 40e-12, [ref[-1] + 0.6 * T_REF_S]))
    _, slips = phase.phase_errors(ref, fb)
    assert not np.any(slips)
    fb = np.concatenate(([ref[0] - 0.4 * T_REF_S], ref + 40e-12, [ref[-1] + 0.4 * T_REF_S]))
    _, slips = phase.phase_errors(ref, fb)
    assert list(np.nonzero(slips)[0]) == [0, ref.size - 1]


def test_phase_errors_reject_bad_edges():
    ref = reference()
    for bad_ref, bad_fb in ((ref, []), ([], ref), (ref[:1], ref), (None, ref),
                            (ref, np.append(ref[:-1], math.nan)), (ref[::-1], ref)):
        with pytest.raises(WaveError):
            phase.phase_errors(bad_ref, bad_fb)


def test_locked_on_a_quiet_window():
    errors, slips, codes = quiet_window()
    assert phase.locked(errors, slips, codes) == 1

    # Accept a slip or a large error before the window
    slips[5] = True
    errors[6] = 300e-12
    codes[7] = 900
    assert phase.locked(errors, slips, codes) == 1


def test_locked_picks_the_worst_error_in_either_order():
    for worst in (21e-12, -21e-12):
        for place in (8, -1):
            errors, slips, codes = quiet_window()
            errors[place] = worst
            errors[place - 1 if place > 0 else 8] = 19e-12
            assert phase.locked(errors, slips, codes) == 0, (worst, place)
    errors, slips, codes = quiet_window()
    errors[-5:] = [19.9e-12, -19.9e-12, 2e-12, -19.9e-12, 19.9e-12]
    assert phase.locked(errors, slips, codes) == 1


def test_locked_fails_on_a_slip_in_the_window():
    for place in (8, -1):
        errors, slips, codes = quiet_window()
        slips[place] = True
        assert phase.locked(errors, slips, codes) == 0


def test_locked_spreads_the_whole_code():
    errors, slips, codes = quiet_window()
    codes[-3:] = [460.0, 464.9, 461.0]
    assert phase.locked(errors, slips, codes) == 1
    codes[-3:] = [459.9, 464.0, 461.0]
    assert phase.locked(errors, slips, codes) == 0
    for high_first in (True, False):
        codes = np.full(40, 462.0)
        codes[-20:-18] = [465.0, 460.0] if high_first else [460.0, 465.0]
        print(f"codes {codes[-20:-18]}: locked {phase.locked(errors, slips, codes)}")
        assert phase.locked(errors, slips, codes) == 0


def test_locked_rejects_bad_input():
    errors, slips, codes = quiet_window()
    with pytest.raises(WaveError):
        phase.locked(errors[:31], slips[:31], codes[:31])
    with pytest.raises(WaveError):
        phase.locked(errors, slips[:-1], codes)
    with pytest.raises(WaveError):
        phase.locked(errors, slips, codes[:10])
    with pytest.raises(WaveError):
        phase.locked(np.append(errors[:-1], math.nan), slips, codes)
    with pytest.raises(WaveError):
        phase.locked(errors, slips, np.append(codes[:-1], math.nan))
    with pytest.raises(WaveError):
        phase.locked(errors, np.full(40, 2), codes)
    with pytest.raises(WaveError):
        phase.locked(None, slips, codes)


def test_static_phase_offset():
    errors = np.concatenate((np.full(20, 200e-12), np.full(32, -7e-12)))
    errors[-1] = -9e-12
    errors[-2] = -5e-12
    offset = phase.static_phase_offset_ps(errors)
    print(f"offset {offset:.3f} ps")
    assert offset == pytest.approx(7.0)
    assert phase.static_phase_offset_ps(-errors) == pytest.approx(7.0)
    for bad in (errors[-31:], [], np.append(errors, math.nan), None):
        with pytest.raises(WaveError):
            phase.static_phase_offset_ps(bad)


def test_spur_of_a_known_modulation():
    for beta in (0.01, 0.02, 0.002):
        spur = phase.spur_dbc(modulated_edges(beta, cycles=128), F_REF_HZ, 16)
        expected = 20 * math.log10(beta / 2)
        print(f"beta {beta}: {spur:.3f} dBc against {expected:.3f} dBc")
        assert spur == pytest.approx(expected, abs=0.05)

    # Reject a tone at twice f_ref and a partial last cycle
    second = phase.spur_dbc(modulated_edges(0.02, cycles=128, harmonic=2), F_REF_HZ, 16)
    assert second < -100
    ragged = modulated_edges(0.01, cycles=129)[:-5]
    assert phase.spur_dbc(ragged, F_REF_HZ, 16) == pytest.approx(-46.02, abs=0.05)


def test_spur_needs_128_cycles():
    edges = modulated_edges(0.01, cycles=127)
    with pytest.raises(WaveError):
        phase.spur_dbc(edges, F_REF_HZ, 16)
    with pytest.raises(WaveError):
        phase.limit_tone_dbc(edges, F_REF_HZ, 16)


def two_tone_edges(beta_ref, tones, ratio=16, cycles=144):
    """Oscillator edges with beta_ref at f_ref and (beta, harmonic) tones below it."""
    f_out = ratio * F_REF_HZ
    count = np.arange(cycles * ratio, dtype=float)
    t = count / f_out
    for _ in range(8):
        swing = beta_ref * np.sin(2 * math.pi * F_REF_HZ * t + 0.3)
        for beta, harmonic in tones:
            swing += beta * np.sin(2 * math.pi * harmonic * F_REF_HZ * t + 1.1)
        t = (count - swing / (2 * math.pi)) / f_out
    return 2e-9 + t


def test_spur_and_limit_tone_of_a_known_record():
    edges = two_tone_edges(0.004, [(0.02, 1 / 8)])
    spur = phase.spur_dbc(edges, F_REF_HZ, 16)
    tone, tone_hz = phase.limit_tone_dbc(edges, F_REF_HZ, 16)
    print(f"spur {spur:.2f} dBc, tone {tone:.2f} dBc at {tone_hz / 1e6:.2f} MHz")
    assert spur == pytest.approx(20 * math.log10(0.002), abs=1.0)
    assert tone == pytest.approx(20 * math.log10(0.01), abs=1.0)
    assert tone_hz == pytest.approx(F_REF_HZ / 8)


def test_limit_tone_picks_the_larger_in_either_order():
    for large, small in ((1 / 8, 1 / 4), (1 / 4, 1 / 8)):
        edges = two_tone_edges(0.002, [(0.02, large), (0.005, small)])
        tone, tone_hz = phase.limit_tone_dbc(edges, F_REF_HZ, 16)
        print(f"tones at f_ref x {large} and x {small}: {tone:.2f} dBc at {tone_hz / 1e6:.2f} MHz")
        assert tone_hz == pytest.approx(large * F_REF_HZ)
        assert tone == pytest.approx(20 * math.log10(0.01), abs=1.0)


def test_spur_rejects_bad_input():
    edges = modulated_edges(0.01, cycles=128)
    with pytest.raises(WaveError):
        phase.spur_dbc(edges, F_REF_HZ, 20)
    with pytest.raises(WaveError):
        phase.spur_dbc(np.append(edges, math.nan), F_REF_HZ, 16)
    with pytest.raises(WaveError):
        phase.spur_dbc([], F_REF_HZ, 16)
    with pytest.raises(WaveError):
        phase.spur_dbc(edges, 0.0, 16)


def test_locked_cycles_counts_the_clean_end():
    errors = np.full(150, 5e-12)
    slips = np.zeros(150, dtype=bool)
    errors[:12] = 200e-12
    assert phase.locked_cycles(errors, slips) == 138
    errors[100] = -21e-12
    assert phase.locked_cycles(errors, slips) == 49
    slips[140] = True
    assert phase.locked_cycles(errors, slips) == 9
    assert phase.locked_cycles(np.full(10, 1e-12), np.zeros(10)) == 10
    with pytest.raises(WaveError):
        phase.locked_cycles(errors, slips[:-1])
    with pytest.raises(WaveError):
        phase.locked_cycles(np.append(errors[:-1], math.nan), slips)


def test_fine_step_cycle_after_coarse_and_medium_steps():
    # Eight-LSB steps, then one-LSB steps, then the fine step toggling one code
    codes = [300, 308, 316, 308, 316, 315, 314, 313, 314, 315, 314.5, 314.2, 315, 314.9, 315.1]
    print(f"fine step from cycle {phase.fine_step_cycle(codes)}")
    assert phase.fine_step_cycle(codes) == 10
    assert phase.fine_step_cycle([316.0, 316.03, 316.06, 315.97, 316.0, 316.03, 315.99]) == 0
    assert phase.fine_step_cycle([316, 308, 316.5, 316.4]) == 3
    for bad in ([316.0], [316.0, math.nan], None):
        with pytest.raises(WaveError):
            phase.fine_step_cycle(bad)


def test_decay_rate_of_a_known_step():
    n = np.arange(64)
    assert phase.decay_rate(200 * 0.64 ** n) == pytest.approx(-math.log(0.64))
    assert phase.decay_rate(5 + 200 * 0.64 ** n) == pytest.approx(-math.log(0.64))
    assert phase.decay_rate(-200 * 0.8 ** n) == pytest.approx(-math.log(0.8))
    for bad in (200 * 1.01 ** n, np.full(64, 3.0), 200 * (-0.5) ** n, [1.0, 0.5],
                np.append(200 * 0.64 ** n, math.nan), None):
        with pytest.raises(WaveError):
            phase.decay_rate(bad)


def test_model_error_catches_a_bandwidth_25_percent_off():
    n = np.arange(64)
    slow, fast = 200 * 0.70 ** n, 200 * 0.64 ** n
    one_way = phase.model_err_pct(fast, slow)
    other_way = phase.model_err_pct(slow, fast)
    print(f"model error {one_way:.2f} % and {other_way:.2f} %")
    assert one_way == pytest.approx(100 * (1 - math.log(0.70) / math.log(0.64)), rel=1e-6)
    assert one_way >= 20
    assert other_way == pytest.approx(100 * (math.log(0.64) / math.log(0.70) - 1), rel=1e-6)
    assert phase.model_err_pct(fast, fast) == 0

    # Check the gap alone would have passed
    gap = np.max(np.abs(slow - fast)) / 200 * 100
    print(f"gap part {gap:.2f} %")
    assert gap < 10


def test_model_error_takes_the_larger_part():
    n = np.arange(80)
    measured = 200 * 0.64 ** n
    offset = 50 + 150 * 0.64 ** n
    assert phase.model_err_pct(measured, offset) == pytest.approx(25.0, rel=1e-3)
    assert phase.model_err_pct(offset, measured) == pytest.approx(25.0, rel=1e-3)


def test_model_error_rejects_bad_input():
    n = np.arange(64)
    good = 200 * 0.64 ** n
    for measured, predicted in ((good[:63], good), (good, good[:63]), (np.zeros(64), good),
                                (good, np.append(good[:-1], math.nan)), (None, good)):
        with pytest.raises(WaveError):
            phase.model_err_pct(measured, predicted)


def step_response(gain, decay, drift_ps=0.4, residual_ps=2.0, step_ps=-100.0, step_index=10,
                  cycles=26):
    """A loop settled on its drift and residual, then a reference step: errors in ps."""
    settled = residual_ps + drift_ps / gain
    stored = gain * (settled - residual_ps) / (1 - decay) * decay
    errors = [settled]
    for n in range(cycles - 1):
        stored = decay * stored + gain * (errors[-1] - residual_ps)
        following = errors[-1] + drift_ps - (1 - decay) * stored
        if n + 1 == step_index:
            following += step_ps
        errors.append(following)
    return np.array(errors)


DECAY = math.exp(-2 * math.pi * 71e6 / F_REF_HZ)


def test_step_fit_finds_a_known_gain():
    for gain in (0.28, 0.2, 0.4):
        for drift, residual in ((0.4, 2.0), (-1.5, -6.0)):
            errors = step_response(gain, DECAY, drift, residual)
            fitted, constant = phase.fit_step_gain(errors, 10, DECAY)
            print(f"g {gain} drift {drift} residual {residual}: fitted {fitted:.5f}")
            assert fitted == pytest.approx(gain, rel=1e-4)
            assert constant == pytest.approx(drift + gain * residual, abs=1e-3)


def test_step_fit_refuses_a_wrong_sign_or_a_garbled_series():
    errors = step_response(0.28, DECAY)
    wrong = 2 * errors[:11].mean() - errors
    wrong[:10] = errors[:10]
    with pytest.raises(WaveError):
        phase.fit_step_gain(step_response(-0.05, DECAY, drift_ps=0.0, residual_ps=0.0), 10, DECAY)
    for bad in (np.append(errors[:-1], math.nan), errors[:13], None, np.full(26, 3.0)):
        with pytest.raises(WaveError):
            phase.fit_step_gain(bad, 10, DECAY)
    with pytest.raises(WaveError):
        phase.fit_step_gain(errors, 10, 1.2)


def test_step_decay_rate_of_known_roots():
    # Without a pole the loop decays by 1 - g a cycle
    assert phase.step_decay_rate(0.3, 1e-12) == pytest.approx(-math.log(0.7), rel=1e-6)
    # With the pole the roots of z^2 - (1 + a - g (1 - a)) z + a are real here
    middle = (1 + DECAY - 0.28 * (1 - DECAY)) / 2
    largest = middle + math.sqrt(middle ** 2 - DECAY)
    assert phase.step_decay_rate(0.28, DECAY) == pytest.approx(-math.log(largest), rel=1e-9)
    with pytest.raises(WaveError):
        phase.step_decay_rate(-0.1, DECAY)


def test_step_comparison_catches_a_gain_20_percent_off():
    measured = step_response(0.28, DECAY)
    assert phase.step_comparison(measured, measured, 10, DECAY)[0] == pytest.approx(0, abs=1e-6)
    for model_gain in (0.28 * 1.2, 0.28 / 1.2):
        model = step_response(model_gain, DECAY, drift_ps=0.4 * model_gain / 0.28)
        model[:10] = measured[:10]
        error, rate, gap, fitted, model_fitted = phase.step_comparison(measured, model, 10, DECAY)
        third = abs(model[13] - measured[13])
        print(f"model g {model_gain:.3f}: error {error:.1f} %, rate {rate:.1f} %, gap {gap:.1f} %, "
              f"gap at the third cycle {third:.2f} ps")
        assert error >= 20
        assert third == pytest.approx(8, abs=3)
        assert fitted == pytest.approx(0.28, rel=1e-4)
        assert model_fitted == pytest.approx(model_gain, rel=1e-4)
    reversed_error = phase.step_comparison(
        step_response(0.28 * 1.2, DECAY, drift_ps=0.48), measured, 10, DECAY)[0]
    assert reversed_error >= 20


def test_step_comparison_rejects_bad_input():
    measured = step_response(0.28, DECAY)
    with pytest.raises(WaveError):
        phase.step_comparison(measured[:20], measured, 10, DECAY)
    with pytest.raises(WaveError):
        phase.step_comparison(measured, np.append(measured[:-1], math.nan), 10, DECAY)
    with pytest.raises(WaveError):
        phase.step_comparison(step_response(0.28, DECAY, step_ps=-0.5), measured, 10, DECAY)
    with pytest.raises(WaveError):
        phase.step_comparison(measured, measured, 2, DECAY)
