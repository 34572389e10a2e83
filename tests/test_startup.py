"""Start-up bench measurements."""

import math
from types import SimpleNamespace

import numpy as np
import pytest

from weft import startup
from weft.wave import WaveError


def exponential(tau=20e-9, start=10e-9, stop=400e-9, points=4001):
    t = np.linspace(0.0, stop, points)
    ratio = np.where(t < start, 0.0, 1.0 - np.exp(-(t - start) / tau))
    return t, ratio


def test_settle_time_of_an_exponential():
    print("settling of a known exponential")
    t, ratio = exponential()
    expected = 20e-9 * math.log(100)
    assert startup.settle_time(t, ratio, 10e-9) == pytest.approx(expected, rel=1e-3)


def test_settle_time_scales_with_tolerance_and_start():
    print("settling against tolerance and start time")
    t, ratio = exponential(tau=10e-9)
    assert startup.settle_time(t, ratio, 10e-9, tolerance=0.05) == pytest.approx(
        10e-9 * math.log(20), rel=1e-3)
    assert startup.settle_time(t, ratio, 0.0) == pytest.approx(10e-9 + 10e-9 * math.log(100),
                                                                rel=1e-3)


def test_settle_time_from_above_and_after_a_late_step():
    print("settling from above, then a late excursion")
    t, ratio = exponential()
    above = 2.0 - ratio
    assert startup.settle_time(t, above, 10e-9) == pytest.approx(20e-9 * math.log(100), rel=1e-3)
    late = ratio.copy()
    late[(t > 300e-9) & (t < 310e-9)] = 1.05
    assert startup.settle_time(t, late, 10e-9) > 290e-9


def test_response_that_never_settles_fails():
    print("a response still outside the band fails")
    t, ratio = exponential(tau=200e-9)
    with pytest.raises(WaveError):
        startup.settle_time(t, ratio, 10e-9)


def test_garbled_response_fails():
    print("non-finite or unordered input fails")
    t, ratio = exponential()
    ratio[5] = np.nan
    with pytest.raises(WaveError):
        startup.settle_time(t, ratio, 0.0)
    with pytest.raises(WaveError):
        startup.settle_time(t[::-1], exponential()[1], 0.0)


def test_garbled_window_file_fails(tmp_path):
    print("a garbled window file fails")
    path = tmp_path / "startup_window_c460.txt"
    path.write_text("0 0.1 0 2e-5\n1e-12 garbled 1e-12 2e-5\n")
    with pytest.raises(WaveError):
        startup.read_window(path, 0.7)
    with pytest.raises(WaveError):
        startup.read_window(tmp_path / "missing.txt", 0.7)


def test_window_frequency_and_current(tmp_path):
    print("frequency and current of a synthetic window")
    t = np.arange(0, 3e-9, 1e-12)
    n3 = 0.35 + 0.35 * np.sin(2 * np.pi * 5e9 * t)
    current = np.full_like(t, 2.4e-5)
    path = tmp_path / "window.txt"
    np.savetxt(path, np.column_stack([t, n3, t, current]))
    f_hz, i_a = startup.read_window(path, 0.7)
    assert f_hz == pytest.approx(5e9, rel=1e-3)
    assert i_a == pytest.approx(2.4e-5)


def test_ring_gain_and_step_signs():
    print("ring gain and the sign of the step")
    assert startup.ring_gain(4.9e9, 5.1e9, 2.3e-5, 2.5e-5) == pytest.approx(
        math.log(5.1 / 4.9) / math.log(2.5 / 2.3))
    assert startup.ring_gain(5.1e9, 4.9e9, 2.5e-5, 2.3e-5) == pytest.approx(
        math.log(5.1 / 4.9) / math.log(2.5 / 2.3))
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    falling = np.array([2.0e-5, 2.0e-5, 1.96e-5, 1.96e-5])
    assert startup.step_percent(t, falling, 0.33, 0.5e-9, 2.5e-9) == pytest.approx(
        100 * (0.98 ** 0.33 - 1))
    assert startup.step_percent(t, falling[::-1], 0.33, 0.5e-9, 2.5e-9) > 0
    with pytest.raises(WaveError):
        startup.step_percent(t, falling, 0.33, 0.5e-9, 5e-9)
    with pytest.raises(WaveError):
        startup.ring_gain(5e9, 5e9, 2e-5, 2e-5)


def test_filter_values_from_the_cell():
    print("filter values read from the cell text")
    text = "Rfilt vin vout {200k*rfac}  ; reason\nCfilt vout vdd {2p*cfac}  ; reason\n"
    assert startup.filter_values(text) == (pytest.approx(200e3), pytest.approx(2e-12))
    with pytest.raises(WaveError):
        startup.filter_values("Rfilt vin vout {200k*rfac}\n")


def test_next_band_brackets_the_target():
    print("band search steps toward 5 GHz and stops at a bracket")
    ladder = {b: 6.774e9 * 0.945 ** (b - 8) for b in range(16)}
    seen = {8: ladder[8]}
    order = []
    band = startup.next_band(seen)
    while band is not None:
        order.append(band)
        seen[band] = ladder[band]
        band = startup.next_band(seen)
    assert seen[13] >= 5e9 > seen[14]
    assert 13 in seen and 14 in seen and len(order) <= 4
    slow = {b: 4.5e9 * 0.95 ** (b - 8) for b in range(16)}
    seen = {8: slow[8]}
    band = startup.next_band(seen)
    while band is not None:
        seen[band] = slow[band]
        band = startup.next_band(seen)
    assert min(b for b in seen if slow[b] >= 5e9) == max(b for b in seen if slow[b] >= 5e9)
    assert any(slow[b] < 5e9 for b in seen)


def test_next_band_jumps_after_one_probe():
    print("a first probe far from 5 GHz jumps several bands")
    assert startup.next_band({8: 6.875e9}) == 12
    assert startup.next_band({8: 3.6e9}) == 4
    assert startup.next_band({8: 3.44e9}) == 4
    assert startup.next_band({8: 5.2e9}) == 9
    assert startup.next_band({8: 4.8e9}) == 7
    assert startup.next_band({8: 6.875e9, 12: 5.248e9}) == 13
    assert startup.next_band({12: 5.248e9, 13: 4.887e9}) is None


def test_next_band_fails_past_the_last_band():
    print("a target beyond every band fails")
    with pytest.raises(WaveError):
        startup.next_band({14: 9e9, 15: 8e9})


def test_band_power_ratio_is_of_power():
    print("band power ratio of flat densities")
    frequency = np.logspace(5, 8, 31)
    filtered = np.full(31, math.sqrt(5.0) * 1e-12)
    dac = np.full(31, 1e-12)
    diode = np.full(31, 2e-12)
    assert startup.band_power_ratio(frequency, filtered, dac, diode) == pytest.approx(1.0)
    assert startup.band_power_ratio(frequency, filtered, dac, diode / 2) == pytest.approx(4.0)


def test_band_power_ratio_clips_and_weights_by_frequency():
    print("band power ratio of a line above the DAC at high frequency only")
    frequency = np.array([1e5, 1e6, 1e7])
    dac = np.full(3, 1e-12)
    diode = np.full(3, 1e-12)
    high = np.array([0.5e-12, 1e-12, math.sqrt(2) * 1e-12])
    low = high[::-1].copy()
    expected_high = 0.5 * (1e7 - 1e6) / (1e7 - 1e5)
    expected_low = 0.5 * (1e6 - 1e5) / (1e7 - 1e5)
    assert startup.band_power_ratio(frequency, high, dac, diode) == pytest.approx(expected_high)
    assert startup.band_power_ratio(frequency, low, dac, diode) == pytest.approx(expected_low)


def test_band_power_ratio_rejects_garbled_spectra():
    print("garbled spectra fail")
    frequency = np.logspace(5, 8, 4)
    good = np.full(4, 1e-12)
    with pytest.raises(WaveError):
        startup.band_power_ratio(frequency[:3], good, good, good)
    with pytest.raises(WaveError):
        startup.band_power_ratio(frequency[::-1], good, good, good)
    broken = good.copy()
    broken[2] = np.nan
    with pytest.raises(WaveError):
        startup.band_power_ratio(frequency, broken, good, good)
    with pytest.raises(WaveError):
        startup.band_power_ratio(frequency, good, good, np.zeros(4))


def test_enable_run_refuses_a_run_that_stops_before_the_opening(monkeypatch):
    runs = []
    monkeypatch.setattr(startup, "run_band", lambda *args, **kwargs: runs.append(args))
    with pytest.raises(WaveError):
        startup.enable_run(None, 8, startup.OPEN_S - 1e-9)
    assert not runs


def test_deck_stops_the_long_run_where_asked():
    corner = SimpleNamespace(name="tt", vdd=0.7, header="header.spice", netlist="cells.spice")
    text = startup.deck_text(corner, 8, True, 300e-9)
    assert "tran 0.1n 3.0000e-07 0 100p" in text
    assert "tran 0.1n 6.0000e-07 0 100p" in startup.deck_text(corner, 8, True)


def test_probe_holds_one_window_and_the_long_run_the_rest():
    print("the probe's window at code 460 is not run again")
    corner = SimpleNamespace(name="tt", vdd=0.7, header="header.spice", netlist="cells.spice")
    probe = startup.deck_text(corner, 8, False)
    assert "startup_window_b8_c460.txt" in probe
    assert "startup_window_b8_c396.txt" not in probe and "startup_window_b8_c524.txt" not in probe
    assert "startup_run.txt" not in probe and "\nop\n" not in probe
    codes = tuple(code for code in startup.FIT_CODES if code != startup.CODE)
    run = startup.deck_text(corner, 7, True, codes=codes)
    assert "startup_window_b7_c396.txt" in run and "startup_window_b7_c524.txt" in run
    assert "startup_window_b7_c460.txt" not in run
    assert "i_final" in run and "startup_run.txt" in run


def test_enable_run_reads_the_probed_window(monkeypatch, tmp_path):
    print("the long run reads the probe's window at its own band")
    asked = []

    def fake_run(corner, band, long_run, stop_s, codes):
        asked.append(codes)
        raise WaveError("stop after the deck is asked for")

    monkeypatch.setattr(startup, "run_band", fake_run)
    with pytest.raises(WaveError):
        startup.enable_run(SimpleNamespace(folder=tmp_path, vdd=0.7), 8, probed=(startup.CODE,))
    assert asked == [(396, 524)]


def test_noise_decks_hold_one_circuit_each():
    corner = SimpleNamespace(name="tt", vdd=0.7, header="header.spice", netlist="cells.spice")
    levels = startup.noise_deck_text(corner)
    assert "Xdac_op" in levels and "noise v(" not in levels
    assert 'echo "noise_vctl = $&level_vctl"' in levels
    filtered = startup.noise_deck_text(corner, "f", 0.401, 0.482)
    assert "Xfilt_f" in filtered and "Xdac_op" not in filtered and "Xdac_u" not in filtered
    assert ".param hold_vctl=0.401 hold_vbp=0.482" in filtered
    assert "noise v(sense_f) vhold_f dec 10 100k 100meg" in filtered
    diode = startup.noise_deck_text(corner, "g", 0.401, 0.482)
    assert "Ndiode_a_g out_g out_g" in diode and "Xdac" not in diode
    assert "noopiter" in diode and "\n.nodeset" not in diode
    held = startup.noise_deck_text(corner, "d", 0.401, 0.482)
    assert "Vbp_d vbp_d 0 {hold_vbp}" in held and "Xbias" not in held
    with pytest.raises(WaveError):
        startup.noise_deck_text(corner, "x")
