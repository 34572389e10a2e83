"""Oscillator band figures."""

import math

import numpy as np
import pytest

from weft import vco
from weft.wave import WaveError

STEP_S = 1e-12


def ring_wave(freq_hz, stop_s=4e-9, step_s=STEP_S):
    t = np.arange(0.0, stop_s, step_s)
    return t, 0.35 + 0.35 * np.sin(2 * math.pi * freq_hz * t)


def write_run(path, freq_hz, vctl_v=0.4, i_ctl_a=20e-6, i_ring_a=-5e-4, i_aux_a=-3e-5,
              stop_s=4e-9):
    t, n3 = ring_wave(freq_hz, stop_s=stop_s)
    columns = [t, n3]
    for value in (vctl_v, i_ctl_a, i_ring_a, i_aux_a):
        columns += [t, np.full_like(t, value)]
    np.savetxt(path, np.column_stack(columns))


def test_frequency_known():
    t, n3 = ring_wave(5e9)
    frequency_hz, start, stop = vco.measure_run(t, n3)
    assert frequency_hz == pytest.approx(5e9, rel=1e-3)
    assert stop - start == pytest.approx(vco.PERIODS / 5e9, rel=1e-3)
    assert start >= vco.SETTLE_S


def test_coarse_steps_fail():
    t, n3 = ring_wave(5e9, step_s=5e-12)
    with pytest.raises(WaveError, match="time steps"):
        vco.measure_run(t, n3)


def test_stopped_ring_fails():
    t = np.arange(0.0, 4e-9, STEP_S)
    with pytest.raises(WaveError, match="swing"):
        vco.measure_run(t, np.full_like(t, 0.35))


def test_short_run_fails():
    # 2 GHz for 3.3 ns: at most five rising edges from 1 ns, one short of five periods
    t, n3 = ring_wave(2e9, stop_s=3.3e-9)
    with pytest.raises(WaveError, match="rising edges"):
        vco.measure_run(t, n3)


def test_window_mean_known():
    t = np.linspace(0.0, 1.0, 101)
    assert vco.window_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0)
    with pytest.raises(WaveError):
        vco.window_mean(t, t, 0.5, 0.5)


def test_read_run_known(tmp_path):
    path = tmp_path / "run.txt"
    write_run(path, 6e9, vctl_v=0.41, i_ctl_a=22e-6)
    run = vco.read_run(path)
    assert run["f_hz"] == pytest.approx(6e9, rel=1e-3)
    assert run["vctl_v"] == pytest.approx(0.41)
    assert run["i_ctl_a"] == pytest.approx(22e-6)
    assert run["supply_a"] == pytest.approx(5.3e-4)


def test_read_run_bad_input(tmp_path):
    with pytest.raises(WaveError):
        vco.read_run(tmp_path / "missing.txt")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("0 0.1 0 0.4\n1e-12 x 1e-12 0.4\n")
    with pytest.raises(WaveError):
        vco.read_run(garbled)


def test_overlap_known():
    overlaps = vco.band_overlaps([8.0, 7.0], [10.0, 8.5])
    assert overlaps == pytest.approx([100 * 0.5 / 1.5])
    assert vco.band_overlaps([8.0, 7.0], [10.0, 9.0]) == pytest.approx([50.0])


def test_overlap_gap_is_negative():
    assert vco.band_overlaps([8.0, 6.0], [10.0, 7.0]) == pytest.approx([-100.0])


def test_overlap_bad_bands():
    with pytest.raises(WaveError):
        vco.band_overlaps([8.0, 7.0], [10.0, 6.0])
    with pytest.raises(WaveError):
        vco.band_overlaps([8.0], [10.0])


def test_least_overlap_both_orders():
    assert vco.least_overlap([60.0, 12.0, 40.0]) == (12.0, 1)
    assert vco.least_overlap([12.0, 60.0]) == (12.0, 0)
    assert vco.least_overlap([60.0, 12.0]) == (12.0, 1)
    with pytest.raises(WaveError):
        vco.least_overlap([])


def test_centre_band():
    f_low, f_high = [6e9, 4.5e9, 3.5e9], [8e9, 5.6e9, 4.4e9]
    assert vco.centre_band(["vco_b1_c396_460.txt"], f_low, f_high) == 1
    with pytest.raises(WaveError, match="missing"):
        vco.centre_band(["vco_b0_c396_460.txt"], f_low, f_high)
    with pytest.raises(WaveError):
        vco.centre_band(["vco_b0_c396_460.txt", "vco_b1_c396_460.txt"], f_low, f_high)
    with pytest.raises(WaveError):
        vco.centre_band(["vco_bx_c396_460.txt"], f_low, f_high)
    with pytest.raises(WaveError):
        vco.centre_band([], f_low, f_high)


def test_ring_gain_known():
    assert vco.ring_gain(1.0, 2 ** 0.6, 10e-6, 20e-6) == pytest.approx(0.6)
    assert vco.ring_gain(2 ** 0.6, 1.0, 10e-6, 20e-6) == pytest.approx(-0.6)
    with pytest.raises(WaveError):
        vco.ring_gain(1.0, 2.0, 10e-6, 10e-6)


def test_lsb_known():
    f_b = 5e9 * math.exp(128 * 250e-6)
    assert vco.lsb_ppm(5e9, f_b, 396, 524) == pytest.approx(250.0)
    with pytest.raises(WaveError):
        vco.lsb_ppm(5e9, f_b, 460, 460)


def test_diode_gm_known():
    gm = vco.diode_gm(18e-6, 24e-6, 0.40, 0.42)
    assert gm == pytest.approx(300e-6)
    with pytest.raises(WaveError):
        vco.diode_gm(18e-6, 24e-6, 0.4, 0.4)


def node_record(capacitance, conductance, step_s=2e-9, stop_s=10e-9, delta=1e-6, tail=-0.4e-6,
                period_s=0.2e-9, dt=0.5e-12):
    """Cycle-averaged vctl and DAC current of a node driven by a step with a slow tail."""
    t = np.arange(0.0, stop_s, dt)
    after = t >= step_s
    current = 20e-6 + after * (delta + tail * np.exp(-(t - step_s) / 2e-9))
    vctl = np.empty_like(t)
    vctl[0] = 0.4
    for n in range(1, t.size):
        drive = current[n - 1] - 20e-6 - conductance * (vctl[n - 1] - 0.4)
        vctl[n] = vctl[n - 1] + dt * drive / capacitance
    edges = np.arange(0.0, stop_s, period_s)
    index = np.searchsorted(t, edges)
    times = 0.5 * (edges[:-1] + edges[1:])
    means = [np.array([v[a:b].mean() for a, b in zip(index[:-1], index[1:])])
             for v in (vctl, current)]
    return times, means[0], means[1], int(np.searchsorted(edges, step_s))


def test_node_fit_known_with_a_slow_dac():
    times, vctl, current, step = node_record(560e-15, 350e-6)
    capacitance, conductance = vco.node_fit(times, vctl, current, step)
    print(f"C {capacitance * 1e15:.1f} fF, g {conductance * 1e6:.1f} uS")
    assert capacitance == pytest.approx(560e-15, rel=0.02)
    assert conductance == pytest.approx(350e-6, rel=0.01)


def test_node_fit_known_for_a_step_down():
    times, vctl, current, step = node_record(300e-15, 400e-6, delta=-1e-6, tail=0.3e-6)
    capacitance, conductance = vco.node_fit(times, vctl, current, step)
    assert capacitance == pytest.approx(300e-15, rel=0.02)
    assert conductance == pytest.approx(400e-6, rel=0.01)


def test_node_fit_rejects_flat_short_and_garbled_records():
    times = np.arange(40) * 0.2e-9
    flat = np.full(40, 0.4)
    with pytest.raises(WaveError):
        vco.node_fit(times, flat, np.full(40, 20e-6), 20)
    times, vctl, current, step = node_record(560e-15, 350e-6)
    with pytest.raises(WaveError):
        vco.node_fit(times[:12], vctl[:12], current[:12], step)
    with pytest.raises(WaveError):
        vco.node_fit(times, np.where(times > 5e-9, np.nan, vctl), current, step)
    with pytest.raises(WaveError):
        vco.node_fit(times, vctl, current[:-1], step)


def test_step_period_known_and_absent():
    current = np.array([20.0, 20.01, 20.0, 20.02, 20.0, 21.0, 21.01, 21.0, 21.0, 21.01]) * 1e-6
    assert vco.step_period(current) == 5
    assert vco.step_period(current[::-1]) == 5
    with pytest.raises(WaveError, match="no DAC step"):
        vco.step_period(np.array([20.0, 20.01, 20.0, 20.02, 20.01, 20.0, 20.01, 20.0, 20.02,
                                  20.0]) * 1e-6)
    with pytest.raises(WaveError):
        vco.step_period([20e-6, 21e-6, 21e-6])


def test_step_period_over_three_periods():
    current = np.array([16.27, 16.27, 16.27, 16.27, 16.16, 16.39, 16.78, 16.82, 16.84, 16.86,
                        16.87, 16.88]) * 1e-6
    print(f"step found at period {vco.step_period(current)}")
    assert vco.step_period(current) == 6


def step_wave(f_before, f_after, step_s, capacitance, conductance, stop_s=9e-9, step=STEP_S):
    """Ring at f_before, then f_after from step_s, on a control node that a 1 uA step drives."""
    t = np.arange(0.0, stop_s, step)
    phase = np.where(t < step_s, f_before * t, f_before * step_s + f_after * (t - step_s))
    n3 = 0.35 + 0.35 * np.sin(2 * math.pi * phase)
    rise = 1e-6 / conductance * (1 - np.exp(-(t - step_s) * conductance / capacitance))
    vctl = 0.400 + np.where(t < step_s, 0.0, rise)
    ripple = 1e-3 * np.sin(2 * math.pi * phase)
    current = np.where(t < step_s, 20e-6, 21e-6)
    return t, n3, vctl + ripple, current


def write_step_run(path, f_before=5.0e9, f_after=5.1e9, step_s=2.5e-9, capacitance=560e-15,
                   conductance=350e-6):
    t, n3, vctl, current = step_wave(f_before, f_after, step_s, capacitance, conductance)
    columns = [t, n3, t, vctl, t, current, t, np.full_like(t, -5e-4), t, np.full_like(t, -3e-5)]
    np.savetxt(path, np.column_stack(columns))


def test_read_step_run_known(tmp_path):
    write_step_run(tmp_path / "step.txt")
    before, after, capacitance, conductance = vco.read_step_run(tmp_path / "step.txt")
    print(f"before {before}, after {after}, C {capacitance * 1e15:.1f} fF, "
          f"g {conductance * 1e6:.1f} uS")
    assert before["f_hz"] == pytest.approx(5.0e9, rel=1e-4)
    assert after["f_hz"] == pytest.approx(5.1e9, rel=1e-4)
    assert before["i_ctl_a"] == pytest.approx(20e-6, rel=1e-6)
    assert after["i_ctl_a"] == pytest.approx(21e-6, rel=1e-6)
    assert before["vctl_v"] == pytest.approx(0.400, abs=2e-5)
    assert capacitance == pytest.approx(560e-15, rel=0.03)
    assert conductance == pytest.approx(350e-6, rel=0.02)


def test_read_step_run_without_a_step_fails(tmp_path):
    path = tmp_path / "step.txt"
    t, n3 = ring_wave(5e9, stop_s=9e-9)
    columns = [t, n3, t, np.full_like(t, 0.4), t, np.full_like(t, 20e-6),
               t, np.full_like(t, -5e-4), t, np.full_like(t, -3e-5)]
    np.savetxt(path, np.column_stack(columns))
    with pytest.raises(WaveError):
        vco.read_step_run(path)


def test_read_step_run_step_too_late_fails(tmp_path):
    write_step_run(tmp_path / "step.txt", step_s=8.5e-9)
    with pytest.raises(WaveError, match="too few periods"):
        vco.read_step_run(tmp_path / "step.txt")


def test_read_step_run_garbled_fails(tmp_path):
    path = tmp_path / "step.txt"
    path.write_text("0 0.1 0 0.4\nnot numbers\n")
    with pytest.raises(WaveError):
        vco.read_step_run(path)


def write_sweep(folder, centre_band=6):
    """Bands 9.5% apart with a 26% span, centred on 9 GHz at band 0."""
    for band in range(vco.BANDS):
        centre = 9e9 / 1.095 ** band
        write_run(folder / f"vco_b{band}_c0.txt", centre / 1.14, stop_s=7e-9)
        write_run(folder / f"vco_b{band}_c1023.txt", centre * 1.14, i_ring_a=-8e-4, stop_s=7e-9)
    centre = 9e9 / 1.095 ** centre_band
    write_step_run(folder / f"vco_b{centre_band}_c396_460.txt", f_before=centre * 0.98,
                   f_after=centre)
    write_run(folder / f"vco_b{centre_band}_c524.txt", centre * 1.02, i_ctl_a=22e-6, vctl_v=0.41)


def test_main_known(tmp_path, monkeypatch, capsys):
    write_sweep(tmp_path)
    vco.report(tmp_path, 0.7)
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["fmax_ghz"]) == pytest.approx(9 * 1.14, rel=1e-3)
    assert float(figures["fmin_ghz"]) == pytest.approx(9 / 1.095 ** 15 / 1.14, rel=1e-3)
    span = 1.14 - 1 / 1.14
    shared = 1.14 / 1.095 - 1 / 1.14
    assert float(figures["overlap_pct"]) == pytest.approx(100 * shared / (span / 1.095), rel=1e-3)
    assert figures["mid_band"] == "6"
    assert float(figures["alpha"]) == pytest.approx(math.log(1.02 / 0.98) / math.log(22 / 20),
                                                    rel=1e-3)
    assert float(figures["ring_bias_ua"]) == pytest.approx(830.0, rel=1e-3)
    assert float(figures["vctl_pole_mhz"]) == pytest.approx(350e-6 / (2 * math.pi * 560e-15) / 1e6,
                                                             rel=0.03)


def test_main_missing_run(tmp_path, monkeypatch):
    write_sweep(tmp_path)
    (tmp_path / "vco_b7_c1023.txt").unlink()
    with pytest.raises(WaveError):
        vco.report(tmp_path, 0.7)


def test_main_wrong_centre_band(tmp_path, monkeypatch):
    write_sweep(tmp_path, centre_band=2)
    with pytest.raises(WaveError, match="missing"):
        vco.report(tmp_path, 0.7)


def test_code_levels_drive_each_line():
    levels = vco.code_levels(396, 460)
    # 396 = 12 * 32 + 12 and 460 = 14 * 32 + 12: unary cells 13 and 14 turn on at the step
    assert levels["bit_level2"] == "{vdd}" and levels["bit_level0"] == "0"
    assert levels["bit_level3"] == "{vdd}" and levels["bit_after4"] == "0"
    assert [levels[f"unit_level{cell}"] for cell in (1, 12, 13, 14, 15)] == ["{vdd}"] * 2 + ["0"] * 3
    assert [levels[f"unit_after{cell}"] for cell in (12, 13, 14, 15)] == ["{vdd}"] * 3 + ["0"]
    assert all(levels[f"bit_level{bit}"] == levels[f"bit_after{bit}"] for bit in range(5))
    full = vco.code_levels(1023)
    assert all(full[f"unit_after{cell}"] == "{vdd}" for cell in range(1, 32))
    assert all(full[f"bit_level{bit}"] == "{vdd}" for bit in range(5))
    assert set(vco.code_levels(0).values()) == {"0"}
    assert vco.code_levels(31)["unit_level1"] == "0" and vco.code_levels(32)["unit_level1"] == "{vdd}"
    with pytest.raises(WaveError):
        vco.code_levels(1024)
    with pytest.raises(WaveError):
        vco.code_levels(0, -1)


def test_band_levels_turn_on_segments_below_band():
    assert [vco.band_levels(3)[f"segb_level{k}"] for k in range(5)] == ["0", "0", "0", "{vdd}",
                                                                         "{vdd}"]
    assert all(value == "{vdd}" for value in vco.band_levels(0).values())
    assert all(value == "0" for value in vco.band_levels(15).values())
    with pytest.raises(WaveError):
        vco.band_levels(16)


def test_run_sizes_known():
    stop_s, cap_s = vco.run_sizes(5e9, 6e9)
    assert stop_s == pytest.approx(1e-9 + 6.5 / 5e9)
    assert cap_s == pytest.approx(1 / (55 * 6e9))
    assert vco.run_sizes(2e9, 3e9)[1] == pytest.approx(3e-12)
    with pytest.raises(WaveError):
        vco.run_sizes(6e9, 5e9)


def test_set_params_needs_every_line():
    netlist = ".param step_at = 1\n.param segb_level0 = {vdd}\n"
    assert ".param step_at = 2e-09" in vco.set_params(netlist, {"step_at": "2e-09"})
    with pytest.raises(WaveError):
        vco.set_params(netlist, {"bit_level0": "0"})


def test_bench_netlist_has_every_parameter():
    netlist = vco.NETLIST.read_text()
    values = {**vco.band_levels(5), **vco.code_levels(396, 460), "step_at": "1"}
    vco.set_params(netlist, values)
    assert ".control" not in netlist


def test_inverters_on_dac_lines_only_when_a_line_steps():
    netlist = vco.NETLIST.read_text()
    values = {**vco.band_levels(5), **vco.code_levels(396, 460), "step_at": "1"}
    driven = vco.drive_lines(vco.set_params(netlist, values), values)
    assert driven.count("Xdrive_unitb") == 31 and driven.count("Xdrive_bitb") == 5
    assert "Xdrive_unitb13 unit13 unitb13 vdd_drive 0 drive" in driven
    assert "Vunit13 unit13 0 pwl(0 {unit_level13} {step_at} {unit_level13}" in driven
    assert "Vunitb" not in driven and "Vbitb" not in driven
    static = {**vco.band_levels(5), **vco.code_levels(460)}
    assert vco.drive_lines(netlist, static) == netlist
    with pytest.raises(WaveError):
        vco.drive_lines(netlist.replace("Vunitb13 ", "Vother13 "), values)


def test_estimate_from_edges(tmp_path):
    t = np.linspace(0, 3e-9, 30001)
    n3 = 0.35 + 0.35 * np.sin(2 * np.pi * 4e9 * t)
    path = tmp_path / "run.txt"
    rows = np.column_stack([t, n3, t, np.full_like(t, 0.4), t, np.zeros_like(t), t,
                            np.zeros_like(t), t, np.zeros_like(t)])
    np.savetxt(path, rows)
    assert vco.estimate(path, 0.35) == pytest.approx(4e9, rel=1e-3)
    short = tmp_path / "short.txt"
    np.savetxt(short, rows[:13000])
    with pytest.raises(WaveError):
        vco.estimate(short, 0.35)
