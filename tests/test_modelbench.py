"""Model bench measurements."""

import math
from pathlib import Path

import numpy as np
import pytest

from weft import blockfile, model, modelbench as mb, presets
from weft.wave import WaveError


def sine(f_hz, stop_s, step_s=1e-12, amplitude=0.35, offset=0.35, phase=0.0):
    t = np.arange(0.0, stop_s, step_s)
    return t, offset + amplitude * np.sin(2 * math.pi * f_hz * t + phase)


# Trim reset values

def test_verilog_numbers():
    texts = ("4'd8", "4'hA", "4'b0110", "12", "'d3", "4'D9")
    assert [mb.verilog_number(text) for text in texts] == [8, 10, 6, 12, 3, 9]
    with pytest.raises(ValueError):
        mb.verilog_number("4'q8")


def test_trim_replication_gives_every_band():
    assert mb.trim_values("{16{4'd8}}") == (8,) * 16


def test_trim_list_runs_from_band_15_down():
    values = ", ".join(f"4'd{band % 16}" for band in range(15, -1, -1))
    assert mb.trim_values("{" + values + "}") == tuple(range(16))
    assert mb.trim_values("'{" + values + "}") == tuple(range(16))


@pytest.mark.parametrize("text", ["{15{4'd8}}", "{4'd8, 4'd9}", "{16{4'd16}}", "8", "{16{x}}"])
def test_garbled_trim_values_fail(text):
    with pytest.raises(ValueError):
        mb.trim_values(text)


def write_rtl(root, package="", registers=""):
    (root / "rtl").mkdir()
    (root / "rtl/weft_pkg.sv").write_text(package)
    (root / "rtl/weft_regs.sv").write_text(registers)


def test_reset_trims_from_the_package(tmp_path):
    values = ", ".join(["4'd5"] * 15 + ["4'd7"])
    write_rtl(tmp_path, f"localparam logic [63:0] TRIM_RESET = {{{values}}};",
              "trim_table <= TRIM_RESET;")
    assert mb.reset_trims(tmp_path) == (7,) + (5,) * 15


def test_reset_trims_missing_or_twice_fails(tmp_path):
    write_rtl(tmp_path, registers="trim_table <= {16{4'd9}};")
    with pytest.raises(ValueError):
        mb.reset_trims(tmp_path)
    with pytest.raises(ValueError):
        mb.reset_trims(tmp_path / "nowhere")
    twice = "localparam logic [63:0] TRIM_RESET = {16{4'd8}};\n"
    (tmp_path / "rtl/weft_pkg.sv").write_text(twice * 2)
    with pytest.raises(ValueError):
        mb.reset_trims(tmp_path)


def test_reset_trims_of_this_project():
    trims = mb.reset_trims()
    assert len(trims) == 16 and all(0 <= trim < 16 for trim in trims)


# Frequency and settling

def test_window_frequency_known_answer():
    t, v = sine(5e9, 3e-9)
    f_hz, first, last = mb.window_frequency(t, v, 1e-9, 3e-9)
    print(f"f {f_hz / 1e9:.6f} GHz")
    assert f_hz == pytest.approx(5e9, rel=1e-4)
    assert 1e-9 <= first < last <= 3e-9


def test_window_frequency_needs_periods_and_steps():
    t, v = sine(2e9, 3e-9)
    with pytest.raises(WaveError):
        mb.window_frequency(t, v, 1e-9, 3e-9)
    t, v = sine(5e9, 3e-9, step_s=5e-12)
    with pytest.raises(WaveError):
        mb.window_frequency(t, v, 1e-9, 3e-9)
    t = np.arange(0, 3e-9, 1e-12)
    with pytest.raises(WaveError):
        mb.window_frequency(t, np.full(t.size, 0.35), 1e-9, 3e-9)


def test_cycle_means_of_a_sine_with_offset():
    t, v = sine(5e9, 2e-9, offset=0.4, amplitude=0.02)
    edges = np.arange(1, 9) / 5e9
    middles, means = mb.cycle_means(t, v, edges)
    assert np.allclose(means, 0.4, atol=1e-5)
    assert np.allclose(middles, edges[:-1] + 1e-10)


def settling(tau_s, start_s=1.3e-9, stop_s=10e-9, ripple=2e-5):
    t = np.arange(start_s, stop_s, 0.2e-9)
    return t, 0.41 - 3e-3 * np.exp(-(t - 1e-9) / tau_s) + ripple * np.sin(t * 7.3e9)


@pytest.mark.parametrize("tau_s", [0.8e-9, 1.6e-9])
def test_settling_time_constant_known_answer(tau_s):
    tau = mb.settling_time_constant(*settling(tau_s))
    print(f"tau {tau * 1e9:.4f} ns")
    assert tau == pytest.approx(tau_s, rel=0.03)


def test_settling_of_a_falling_step_has_the_same_time_constant():
    t, v = settling(1.6e-9)
    assert mb.settling_time_constant(t, 0.82 - v) == pytest.approx(1.6e-9, rel=0.03)


def test_settling_without_a_step_or_too_short_fails():
    t = np.arange(1.3e-9, 10e-9, 0.2e-9)
    with pytest.raises(WaveError):
        mb.settling_time_constant(t, 0.41 + 2e-5 * np.sin(t * 7.3e9))
    with pytest.raises(WaveError):
        mb.settling_time_constant(*settling(4e-9, stop_s=6e-9, ripple=0.0))
    with pytest.raises(WaveError):
        mb.settling_time_constant(t[:4], t[:4])


# Impulse sensitivity

def kicked_edges(isf, period_s=0.2e-9, charge_c=1e-15, kicks=30, spacing=3):
    """Edges of a ring whose kicks at spread phases move them by -isf(phase) q T / 2 pi."""
    starts = mb.kick_times(2e-9, period_s, kicks, spacing)
    edges = np.arange(0, 2e-9 + (kicks * spacing + 6) * period_s, period_s)
    phases = ((starts - np.floor(starts / period_s + 1e-9) * period_s) / period_s) % 1
    for start, phase in zip(starts, phases):
        edges[edges > start] += -isf(phase) * charge_c * period_s / (2 * math.pi)
    return edges, starts, phases


def test_isf_from_synthetic_kicks():
    shape = lambda x: 2e13 * np.sin(2 * math.pi * x) + 4e12
    edges, starts, phases = kicked_edges(shape)
    steps, period = mb.phase_steps(edges, starts)
    isf = mb.isf_rad_per_c(steps, period, 1e-15)
    print(f"isf rms {np.sqrt(np.mean(isf ** 2)):.4g} rad/C, mean {np.mean(isf):.4g} rad/C")
    assert period == pytest.approx(0.2e-9, rel=1e-9)
    assert np.allclose(isf, shape(phases), rtol=1e-6, atol=1e8)
    assert np.mean(isf) == pytest.approx(4e12, rel=0.02)


def test_later_edges_give_a_negative_isf():
    edges, starts, _ = kicked_edges(lambda x: -1e13)
    steps, period = mb.phase_steps(edges, starts)
    assert np.all(steps > 0)
    assert np.all(mb.isf_rad_per_c(steps, period, 1e-15) < 0)


def test_phase_steps_refuse_crowded_kicks():
    edges, starts, _ = kicked_edges(lambda x: 1e13)
    with pytest.raises(WaveError):
        mb.phase_steps(edges, np.sort(np.concatenate([starts, starts[:1] + 1e-12])))
    with pytest.raises(WaveError):
        mb.phase_steps(edges, starts[::-1])
    with pytest.raises(WaveError):
        mb.phase_steps(edges[:10], starts)


def test_kick_phases_from_the_last_rising_edge():
    node = np.array([0.0, 0.2e-9, 0.4e-9])
    phases = mb.kick_phases([0.05e-9, 0.35e-9], node, 0.2e-9)
    assert np.allclose(phases, [0.25, 0.75])
    with pytest.raises(WaveError):
        mb.kick_phases([-0.1e-9], node, 0.2e-9)


def test_isf_interpolates_around_the_cycle():
    phases = np.array([0.9, 0.1, 0.5])
    isf = np.array([1.0, 3.0, 5.0])
    assert mb.isf_at(phases, isf, [0.0, 0.3, 1.3]) == pytest.approx([2.0, 4.0, 4.0])


def test_ring_phase_noise_known_answer():
    f_hz = np.array([1e5, 1e6, 1e10])
    isf = np.full(4, 1e13)
    white = 1e-24
    flicker = 1e-18  # A^2 at 1 Hz, so 1e-24 A^2/Hz at 1 MHz
    density = np.tile(white + flicker / f_hz, (4, 1))
    density[:, -1] = white
    s_phi = mb.ring_phase_noise(f_hz, [(isf, density)] * 3)
    expected = 3 * (isf[0] ** 2 * (white + flicker / f_hz[:2])) / (2 * math.pi * f_hz[:2]) ** 2
    assert s_phi[:2] == pytest.approx(expected, rel=1e-9)


def test_ring_phase_noise_weights_flicker_by_the_isf_mean():
    f_hz = np.array([1e6, 1e10])
    density = np.array([[2e-24, 1e-24], [2e-24, 1e-24]])
    balanced = mb.ring_phase_noise(f_hz, [(np.array([1e13, -1e13]), density)])
    one_sided = mb.ring_phase_noise(f_hz, [(np.array([1e13, 1e13]), density)])
    white_only = 1e26 * 1e-24 / (2 * math.pi * 1e6) ** 2
    assert balanced[0] == pytest.approx(white_only, rel=1e-9)
    assert one_sided[0] == pytest.approx(2 * white_only, rel=1e-9)


def test_ring_phase_noise_refuses_a_bad_density():
    with pytest.raises(WaveError):
        mb.ring_phase_noise([1e6, 1e10], [(np.ones(2), np.ones((3, 2)))])
    with pytest.raises(WaveError):
        mb.ring_phase_noise([1e6, 1e10], [(np.ones(2), -np.ones((2, 2)))])


def test_cycle_jitter_of_white_frequency_noise():
    # S_phi = h / f^2 gathers a phase variance of 2 pi^2 h tau over tau
    f_hz = np.geomspace(1e2, 1e13, 4000)
    h = 1.6e4
    sigma = mb.cycle_jitter_s(f_hz, h / f_hz ** 2, 7.5e9, 3.2e-9)
    expected = math.sqrt(2 * math.pi ** 2 * h * 3.2e-9) / (2 * math.pi * 7.5e9)
    print(f"cycle jitter {sigma * 1e12:.4f} ps against {expected * 1e12:.4f} ps")
    assert sigma == pytest.approx(expected, rel=0.01)
    assert mb.cycle_jitter_s(f_hz, h / f_hz ** 2, 7.5e9, 12.8e-9) == pytest.approx(2 * sigma,
                                                                                   rel=0.01)
    with pytest.raises(WaveError):
        mb.cycle_jitter_s(f_hz, -h / f_hz ** 2, 7.5e9)
    with pytest.raises(WaveError):
        mb.cycle_jitter_s(f_hz, h / f_hz[1:] ** 2, 7.5e9)


# Detector, pump and DAC


def test_largest_step_in_both_orders():
    currents = [10.0, 11.0, 12.6, 13.6]
    assert mb.largest_step_lsb(currents, 1.0) == pytest.approx(1.6)
    assert mb.largest_step_lsb(currents[::-1], 1.0) == pytest.approx(1.6)
    assert mb.largest_step_lsb(currents, 2.0) == pytest.approx(0.8)
    with pytest.raises(WaveError):
        mb.largest_step_lsb(currents, 0.0)
    with pytest.raises(WaveError):
        mb.largest_step_lsb([1.0], 1.0)


def test_pump_ratio_per_trim(monkeypatch, tmp_path):
    print("one pump deck gives every trim's ratio, and a missing trim fails")
    lines = []
    for trim in range(16):
        lines += [f"up_0_{trim} = {(5 + trim) * 1e-6:.6e}",
                  f"dn_0_{trim} = {-(5 + trim) * 1.2e-6:.6e}"]
    log = "\n".join(lines)
    decks = []

    def run(deck, folder, retries, read):
        decks.append(deck.read_text())
        return read(log)

    monkeypatch.setattr(mb.spice, "run_with_retries", run)
    ratios = mb.run_pump(FakeSpiceCorner(), tmp_path, 0.4, 20e-6)
    assert len(ratios) == 16 and len(decks) == 1
    assert ratios[0] == pytest.approx(0.275) and ratios[15] == pytest.approx(1.1)
    assert "Vvctl vctl 0 0.400000" in decks[0]
    log = log.replace("dn_0_15", "dn_0_16")
    with pytest.raises(mb.spice.SpiceError):
        mb.run_pump(FakeSpiceCorner(), tmp_path, 0.4, 20e-6)


def test_flop_sigma_from_white_input_noise():
    f_hz = np.geomspace(1e5, 1e12, 71)
    density = np.full(f_hz.size, 1e-16)
    rise = 35e-12
    sigma = mb.flop_sigma_s(f_hz, density, 28e-3 / 1e-12, rise)
    expected = math.sqrt(2 * 1e-16 * (0.35 / rise - 1e5)) / (28e-3 / 1e-12)
    assert sigma == pytest.approx(expected, rel=1e-3)
    with pytest.raises(WaveError):
        mb.flop_sigma_s(f_hz[:30], density[:30], 28e9, rise)
    with pytest.raises(WaveError):
        mb.flop_sigma_s(f_hz, density, -28e9, rise)


# Sweeps, decks and worst cases

def test_band_schedule_windows():
    windows = mb.band_schedule([0, 1, 2], first_s=10e-9, wait_s=0.4e-9, window_s=1.7e-9,
                               growth=0.1)
    assert windows[0] == mb.Window(0, 0.0, 10e-9, 11.7e-9)
    assert windows[1].switch_s == pytest.approx(11.7e-9)
    assert windows[1].stop_s - windows[1].start_s == pytest.approx(1.7e-9 * math.exp(0.1))
    assert windows[2].start_s == pytest.approx(11.7e-9 + 2 * 0.4e-9 + 1.7e-9 * math.exp(0.1))


def test_band_schedule_from_the_centre_frequencies():
    windows = mb.band_schedule([3, 7], first_s=10e-9, wait_s=0.4e-9,
                               centre_hz={3: 7e9, 7: 3.5e9})
    lengths = [w.stop_s - w.start_s for w in windows]
    assert lengths == pytest.approx([mb.WINDOW_PERIODS / (mb.SLOWEST_SHARE * f)
                                     for f in (7e9, 3.5e9)])
    assert lengths[1] == pytest.approx(2 * lengths[0])


def test_step_cap_and_settled_start():
    assert mb.step_cap_s(5e9) == pytest.approx(2e-12)
    assert mb.step_cap_s(10.2e9) == pytest.approx(1 / (mb.STEPS_PER_CYCLE * 10.2e9))
    assert 1 / (10.2e9 * mb.step_cap_s(10.2e9)) >= mb.LEAST_STEPS_PER_CYCLE
    start = mb.settled_start_s(2.4e-9)
    assert start >= 4 * 2.4e-9 and start == pytest.approx(0.5e-9 + 1.1 * 4 * 2.4e-9)
    with pytest.raises(WaveError):
        mb.settled_start_s(math.nan)
    with pytest.raises(WaveError):
        mb.step_cap_s(0.0)


def test_level_source_steps_once():
    assert mb.level_source("seg0", [(0.0, 1), (5e-9, 1)]) == "Vseg0 seg0 0 {vdd*1}"
    line = mb.level_source("seg0", [(0.0, 0), (5e-9, 1), (7e-9, 1)])
    assert line == "Vseg0 seg0 0 pwl(0 {vdd*0} 5.000000e-09 {vdd*0} 5.020000e-09 {vdd*1})"


def sweep(code, scale):
    return mb.Sweep(code, {band: scale * 9e9 * math.exp(-0.095 * band) for band in range(16)},
                    {band: 0.35 + code * 1e-4 for band in range(16)},
                    {band: (20 + code * 0.01) * 1e-6 for band in range(16)}, 0.48)


def test_band_curves_feed_the_band_search():
    sweeps = [sweep(959, 1.13), sweep(64, 0.87), sweep(460, 1.0)]
    plan = mb.BandPlan("tt", mb.band_curves(sweeps))
    band = model.search_band(plan, 16)
    assert band == round(math.log(9e9 / 5e9) / 0.095)
    code = model.lock_code(plan, band, 16)
    assert 64 < code < 959
    assert plan.bands[3].codes == (64, 460, 959)
    assert mb.vctl_at(sweeps, 3, 262) == pytest.approx(0.35 + 262e-4)


def test_inner_codes_only_on_the_bands_used():
    sweeps = [sweep(959, 1.13), sweep(64, 0.87), sweep(460, 1.0)]
    inner = sweep(200, 0.92)
    inner.f_hz = {band: inner.f_hz[band] for band in (5, 6)}
    inner.vctl_v = {band: inner.vctl_v[band] for band in (5, 6)}
    inner.ictl_a = {band: inner.ictl_a[band] for band in (5, 6)}
    curves = mb.band_curves(sweeps + [inner])
    assert curves[5].codes == (64, 200, 460, 959)
    assert curves[4].codes == (64, 460, 959)
    plan, locks = mb.lock_points("tt", sweeps + [inner])
    assert set(locks) == set(mb.RATIOS)
    band, code, vctl = locks[16]
    assert band == model.search_band(plan, 16)
    assert model.BandCurve.f_at_hz(plan.curve(band), code) == pytest.approx(16 * mb.F_REF_HZ,
                                                                            rel=1e-6)
    assert vctl == pytest.approx(0.35 + code * 1e-4)


def test_bands_in_use_with_their_neighbours():
    centre = sweep(460, 1.0)
    picked = {round(math.log(9e9 / (ratio * mb.F_REF_HZ)) / 0.095) for ratio in mb.RATIOS}
    assert mb.bands_in_use(centre, neighbours=0) == sorted(picked)
    assert mb.bands_in_use(centre) == list(range(min(picked) - 1, max(picked) + 2))

    # Clip the neighbours at the first and last band
    assert mb.bands_in_use(centre, ratios=(28,)) == [0, 1]
    assert mb.bands_in_use(centre, ratios=(7,)) == [14, 15]


def test_bands_in_use_needs_every_band():
    centre = sweep(460, 1.0)
    del centre.f_hz[3], centre.vctl_v[3], centre.ictl_a[3]
    with pytest.raises(ValueError):
        mb.bands_in_use(centre)


def test_timed_adds_each_parts_cpu(monkeypatch):
    clock = iter([10.0, 70.0, 100.0, 130.0])
    monkeypatch.setattr(mb, "cpu_seconds", lambda: next(clock))
    parts = {}
    with mb.timed(parts, "sweep"):
        pass
    with mb.timed(parts, "sweep"):
        pass
    assert parts == {"sweep": pytest.approx(1.5)}


def test_ratio_extremes_in_both_orders():
    cases = [dict(bw_mhz=14.0, peaking_db=0.2), dict(bw_mhz=21.0, peaking_db=0.9),
             dict(bw_mhz=17.0, peaking_db=0.4)]
    for order in (cases, cases[::-1]):
        assert mb.ratio_extremes(order) == {"bw_min_mhz": 14.0, "bw_max_mhz": 21.0,
                                            "peaking_db": 0.9}
    with pytest.raises(ValueError):
        mb.ratio_extremes([])


def test_worst_cycle_in_both_orders():
    cycles = [(2.1, 2), (3.4, 1), (1.0, 3)]
    for order in (cycles, cycles[::-1]):
        assert mb.worst_cycle(order) == {"limit_cycle_ps": 3.4, "dac_swing_lsb": 3}


def test_larger_densities_in_both_orders():
    a = {"pump": np.array([1.0, 4.0]), "dac": np.array([2.0, 2.0])}
    b = {"pump": np.array([3.0, 1.0]), "dac": np.array([1.0, 5.0])}
    for order in ([a, b], [b, a]):
        found = mb.larger_densities(order)
        assert list(found["pump"]) == [3.0, 4.0] and list(found["dac"]) == [2.0, 5.0]
    with pytest.raises(ValueError):
        mb.larger_densities([a, {"pump": a["pump"]}])


def write_waves(path, t, columns):
    data = np.column_stack([array for column in columns for array in (t, column)])
    np.savetxt(path, data)




def test_read_sweep_frequencies_and_pole(tmp_path):
    windows = mb.band_schedule([0, 1])
    t = np.arange(0, windows[-1].stop_s + 0.05e-9, 2e-12)
    f = np.where(t < windows[1].switch_s, 8e9, 7e9)
    phase = 2 * math.pi * np.cumsum(f) * 2e-12
    n3 = 0.35 + 0.35 * np.sin(phase)
    tau = 2.4e-9
    vctl = 0.41 - 2e-3 * np.exp(-np.clip(t - mb.STEP_S, 0, None) / tau) + 3e-3 * np.sin(phase)
    ictl = np.full(t.size, 23e-6)
    vbp = np.full(t.size, 0.48)
    path = tmp_path / "sweep.txt"
    write_waves(path, t, [n3, vctl, ictl, vbp])
    found = mb.read_sweep(path, 460, windows, step=True)
    assert found.f_hz[0] == pytest.approx(8e9, rel=2e-3)
    assert found.f_hz[1] == pytest.approx(7e9, rel=2e-3)
    assert found.ictl_a[1] == pytest.approx(23e-6)
    assert found.tau_s == pytest.approx(tau, rel=0.05)


def test_read_sweep_slow_pole_fails(tmp_path):
    windows = mb.band_schedule([0])
    t = np.arange(0, windows[-1].stop_s + 0.05e-9, 2e-12)
    phase = 2 * math.pi * 6e9 * t
    vctl = 0.41 - 2e-3 * np.exp(-np.clip(t - mb.STEP_S, 0, None) / 4e-9)
    path = tmp_path / "sweep.txt"
    write_waves(path, t, [0.35 + 0.35 * np.sin(phase), vctl, np.full(t.size, 23e-6),
                          np.full(t.size, 0.48)])
    with pytest.raises(WaveError):
        mb.read_sweep(path, 460, windows, step=True)


def test_read_sweep_on_a_dc_source(tmp_path):
    windows = mb.band_schedule([3], first_s=2e-9)
    t = np.arange(0, windows[-1].stop_s + 0.05e-9, 2e-12)
    path = tmp_path / "sweep.txt"
    write_waves(path, t, [0.35 + 0.35 * np.sin(2 * math.pi * 6e9 * t), np.full(t.size, 0.41)])
    control = mb.Control(460, 21e-6, 0.41, 0.47)
    found = mb.read_sweep(path, 460, windows, control=control)
    assert found.f_hz[3] == pytest.approx(6e9, rel=2e-3)
    assert found.ictl_a[3] == 21e-6 and found.vbp_v == 0.47

    # Fail a file without the DAC's columns when no source is given
    with pytest.raises(WaveError):
        mb.read_sweep(path, 460, windows)


def pole_and_centre(f_dac_hz, f_source_hz):
    pole = mb.Sweep(460, {8: f_dac_hz}, {8: 0.41}, {8: 21e-6}, 0.47, 1.6e-9)
    centre = mb.Sweep(460, {7: 5.5e9, 8: f_source_hz, 9: 4.6e9}, {7: 0.41, 8: 0.41, 9: 0.41},
                      {7: 21e-6, 8: 21e-6, 9: 21e-6}, 0.47)
    return pole, centre


def test_source_error_known_answer_both_signs():
    assert mb.source_error(*pole_and_centre(5.0e9, 5.01e9)) == pytest.approx(0.2)
    assert mb.source_error(*pole_and_centre(5.01e9, 5.0e9)) == pytest.approx(-0.1996, rel=1e-3)


def test_source_error_refuses_a_gap_or_a_missing_band():
    with pytest.raises(WaveError):
        mb.source_error(*pole_and_centre(5.0e9, 5.05e9))
    with pytest.raises(WaveError):
        mb.source_error(*pole_and_centre(5.05e9, 5.0e9))
    pole, centre = pole_and_centre(5.0e9, 5.0e9)
    del centre.f_hz[8]
    with pytest.raises(WaveError):
        mb.source_error(pole, centre)


class FakeSpiceCorner:
    name = "tt"
    vdd = 0.7
    header = Path("/nowhere/header.spice")
    netlist = Path("/nowhere/cells.spice")


def test_control_deck_sets_each_code(tmp_path):
    text = mb.control_deck(FakeSpiceCorner(), [64, 959], tmp_path / "control.sp").read_text()
    assert text.startswith("weft control current per code\n")
    assert "Xdac " in text and "Vsense vctl_dac vctl 0" in text
    assert text.count("\nop\n") == 2
    # 959 switches in unary cells 1 to 29 and every binary bit, each line active low
    assert "alter Vunitb29 dc = 0.000000" in text and "alter Vunitb30 dc = 0.700000" in text
    assert "alter Vbitb0 dc = 0.000000" in text
    assert "print ictl_959 vctl_959 vbp_959" in text


def test_ring_loads_on_a_dc_source():
    lines = mb.ring_loads(21e-6)
    assert "Ictl vdd vctl dc 2.100000e-05" in lines
    assert not any(line.startswith(("Xdac", "Xbias", "Vsense")) for line in lines)
    with pytest.raises(WaveError):
        mb.ring_loads(-1e-6)
    with pytest.raises(ValueError):
        mb.sweep_deck(FakeSpiceCorner(), 460, mb.band_schedule([0]), Path("/nowhere/s.sp"),
                      step_from=444, ictl_a=21e-6)


def test_run_controls_reads_each_code(monkeypatch, tmp_path):
    printed = {64: (8e-6, 0.33, 0.47), 460: (21e-6, 0.41, 0.47)}
    log = "\n".join(f"{kind}_{code} = {value:.6e}" for code, values in printed.items()
                     for kind, value in zip(("ictl", "vctl", "vbp"), values))
    monkeypatch.setattr(mb.spice, "run", lambda deck, folder: log)
    controls = mb.run_controls(FakeSpiceCorner(), tmp_path, [460, 64, 460])
    assert sorted(controls) == [64, 460]
    assert controls[64].ictl_a == pytest.approx(8e-6)
    assert controls[460].vctl_v == pytest.approx(0.41)

    # Fail a missing code and a current out of vctl
    monkeypatch.setattr(mb.spice, "run", lambda deck, folder: log.replace("ictl_64", "ictl_65"))
    with pytest.raises(mb.spice.SpiceError):
        mb.run_controls(FakeSpiceCorner(), tmp_path, [64, 460])
    monkeypatch.setattr(mb.spice, "run", lambda deck, folder: log.replace("8.000000e-06",
                                                                         "-8.000000e-06"))
    with pytest.raises(WaveError):
        mb.run_controls(FakeSpiceCorner(), tmp_path, [64, 460])


class FakeCorner:
    name = "tt"


def test_figures_refuse_a_figure_that_could_not_be_computed(monkeypatch, tmp_path):
    written = []
    monkeypatch.setattr(mb, "reset_trims", lambda: (8,) * 16)
    monkeypatch.setattr(mb.blockfile, "write", lambda path, item: written.append((path, item)))
    monkeypatch.setattr(mb.blockfile, "source_commit", lambda: "0123abc")
    monkeypatch.setattr(mb, "measure", lambda corner, folder, trims, parts:
                        (None, {"pole_mhz": math.nan, "bias_settle_ns": 37.6,
                                "flop_noise_sigma_ps": 0.86}))
    monkeypatch.setattr(mb, "run_dac_seeds", lambda corner, folder:
                        {"dac_seed_step_lsb": 29.0, "dac_seed": 7, "dac_seed_code": 480})
    monkeypatch.setattr(mb, "loop_figures", lambda blocks, trims: {"bw_min_mhz": 15.0,
                                                                   "rj_4g0625_ps": 3.9})
    monkeypatch.setattr(mb, "worst_seed_figures", lambda blocks, trims, measured, drawn:
                        {"bw_min_mhz": 13.5, "ref_spur_worst_seed_dbc": -48.0})
    monkeypatch.setattr(mb, "seed_jitter", lambda blocks, trims, sigma, step:
                        {"rj_4g0625_ps": step, "rj_noise_4g0625_ps": sigma})
    monkeypatch.setattr(mb, "lock_figures", lambda blocks, settle_s, folder:
                        {"cold_start_us": 1.9, "rate_up_us": 1.6, "rate_down_us": 1.6})
    with pytest.raises(ValueError):
        mb.figures(FakeCorner(), tmp_path)
    monkeypatch.setattr(mb, "measure", lambda corner, folder, trims, parts:
                        (None, {"pole_mhz": 66.0, "bias_settle_ns": 37.6,
                                "flop_noise_sigma_ps": 0.86}))
    results = mb.figures(FakeCorner(), tmp_path)
    assert results["bw_min_mhz"] == 13.5
    assert results["ref_spur_worst_seed_dbc"] == -48.0
    assert results["rj_drawn_4g0625_ps"] == 3.9
    assert results["rj_4g0625_ps"] == 29.0 and results["rj_noise_4g0625_ps"] == 0.86
    assert results["cold_start_us"] == 1.9
    assert written[-1][1].bias_settle_ns == 37.6 and written[-1][1].run["commit"] == "0123abc"

    # Fail the bench when the lock times fail, after the blocks are written
    def no_lock(blocks, settle_s, folder):
        raise ValueError("the lock times failed: cold start at 13: no lock")

    monkeypatch.setattr(mb, "lock_figures", no_lock)
    count = len(written)
    with pytest.raises(ValueError):
        mb.figures(FakeCorner(), tmp_path)
    assert len(written) == count + 1


class DetectorCorner:
    def __init__(self, folder):
        self.folder = folder


def charge_rows(k_c_per_s=22.1e-6, points=(-25e-12, -10e-12, 0.0, 10e-12, 25e-12)):
    """Rows as the detector sweep returns them, each window run to its end."""
    rows = []
    for index, dt in enumerate(points):
        start = 1e-9 + index * 3.2e-9
        stop = start + mb.pfdcp.WINDOW_S
        rows.append((dt, 1.6e-9, 1, k_c_per_s * dt, start, stop, 20e-9))
    return rows


def test_run_detector_takes_the_sweeps_slope_and_overlap(monkeypatch, tmp_path):
    edges = {"up_rise": 1.0e-9, "up_fall": 1.05e-9, "dn_rise": 1.01e-9, "dn_fall": 1.04e-9}
    monkeypatch.setattr(mb.pfdcp, "sweep", lambda corner, workers: (charge_rows(), edges))
    seen = []

    def figures(rows):
        seen.append(np.asarray(rows).shape)
        return {"slope_small_ratio": 0.9, "k_fc_per_ps": 0.0221}

    monkeypatch.setattr(mb.pfdcp, "figures", figures)
    slope, gain, overlap = mb.run_detector(DetectorCorner(tmp_path))
    assert seen == [(5, 4)]
    assert slope == 0.9
    assert gain == pytest.approx(22.1e-6)
    assert overlap == pytest.approx(mb.pfdcp.overlap(**edges))


def test_run_detector_refuses_a_run_cut_short(monkeypatch, tmp_path):
    edges = {"up_rise": 1.0e-9, "up_fall": 1.05e-9, "dn_rise": 1.01e-9, "dn_fall": 1.04e-9}
    rows = charge_rows()
    rows[-1] = rows[-1][:6] + (rows[-1][5] - 1e-9,)
    monkeypatch.setattr(mb.pfdcp, "sweep", lambda corner, workers: (rows, edges))
    with pytest.raises(WaveError):
        mb.run_detector(DetectorCorner(tmp_path))


def test_run_detector_without_edges_fails(monkeypatch, tmp_path):
    monkeypatch.setattr(mb.pfdcp, "sweep", lambda corner, workers: (charge_rows(), None))
    with pytest.raises(mb.WaveError):
        mb.run_detector(DetectorCorner(tmp_path))


def test_dither_rms_of_a_triangle():
    assert mb.dither_rms_ps(12.0) == pytest.approx(12.0 / (2 * math.sqrt(3)), rel=1e-12)
    assert mb.dither_rms_ps(0.0) == 0.0


@pytest.mark.parametrize("swing", [-1.0, math.nan, math.inf])
def test_dither_rms_refuses_a_garbled_swing(swing):
    with pytest.raises(ValueError):
        mb.dither_rms_ps(swing)


# Lock times from the logic around the model

def fake_lock_times(cold, up=1.64, down=1.63, seen=None):
    def lock_times(blocks, settle_s, folder, ratios):
        if seen is not None:
            seen.append((blocks, settle_s, folder, tuple(ratios)))
        return {"cold_start_us": dict(cold), "rate_up_us": up, "rate_down_us": down}
    return lock_times


@pytest.mark.parametrize("worst", [13, 24])
def test_lock_figures_take_the_slowest_cold_start(monkeypatch, tmp_path, worst):
    cold = {ratio: 1.7 + 0.01 * (ratio - 13) for ratio in mb.RATIOS}
    cold[worst] = 2.4
    seen = []
    monkeypatch.setattr(mb.logicbench, "lock_times", fake_lock_times(cold, seen=seen))
    results = mb.lock_figures("blocks", 37.6e-9, tmp_path)
    assert seen == [("blocks", 37.6e-9, tmp_path, mb.RATIOS)]
    assert results["cold_start_us"] == 2.4
    assert results["cold_start_worst_ratio"] == worst
    assert results["cold_start_r18_us"] == pytest.approx(1.75)
    assert (results["rate_up_us"], results["rate_down_us"]) == (1.64, 1.63)


@pytest.mark.parametrize("label, change", [
    ("missing ratio", lambda cold: cold.pop(19)),
    ("extra ratio", lambda cold: cold.update({25: 1.8})),
    ("zero time", lambda cold: cold.update({16: 0.0})),
    ("NaN time", lambda cold: cold.update({16: math.nan})),
    ("text time", lambda cold: cold.update({16: "1.8"})),
])
def test_lock_figures_refuse_a_garbled_cold_start(monkeypatch, tmp_path, label, change):
    cold = {ratio: 1.8 for ratio in mb.RATIOS}
    change(cold)
    monkeypatch.setattr(mb.logicbench, "lock_times", fake_lock_times(cold))
    with pytest.raises(ValueError):
        mb.lock_figures("blocks", 37.6e-9, tmp_path)
    print(f"{label}: raised")


def test_lock_figures_refuse_a_missing_rate_change_or_a_failed_run(monkeypatch, tmp_path):
    cold = {ratio: 1.8 for ratio in mb.RATIOS}
    monkeypatch.setattr(mb.logicbench, "lock_times", fake_lock_times(cold, down=None))
    with pytest.raises(ValueError):
        mb.lock_figures("blocks", 37.6e-9, tmp_path)

    def no_lock(blocks, settle_s, folder, ratios):
        raise RuntimeError("cold start at 13: no lock within 3.5 us")

    monkeypatch.setattr(mb.logicbench, "lock_times", no_lock)
    with pytest.raises(ValueError, match="no lock"):
        mb.lock_figures("blocks", 37.6e-9, tmp_path)


def seed_figures(low=0.8, high=1.25, charge_fc=0.2, drawn_ratio=0.325):
    return {"pump_ratio_drawn": drawn_ratio, "pump_ratio_low": low * drawn_ratio,
            "pump_ratio_low_seed": 7, "pump_ratio_high": high * drawn_ratio,
            "pump_ratio_high_seed": 11, "zero_error_charge_worst_fc": charge_fc,
            "detector_gain_ua": 20.0}


def test_worst_seeds_move_each_bandwidth_end_and_set_the_spur():
    from test_model_corner import TRIMS, corner
    print("pump ratio seeds at 0.8 and 1.25 of drawn, 0.2 fC of net charge on 20 uA")
    blocks = corner()
    drawn = mb.ratio_extremes(model.sweep_ratios(blocks, TRIMS, mb.RATIOS, mb.END_CODES))
    found = mb.worst_seed_figures(blocks, TRIMS, seed_figures(), drawn)
    print(f"bandwidth {found['bw_min_mhz']:.2f} to {found['bw_max_mhz']:.2f} MHz against "
          f"{drawn['bw_min_mhz']:.2f} to {drawn['bw_max_mhz']:.2f} drawn, spur "
          f"{found['ref_spur_worst_seed_dbc']:.1f} dBc")
    assert found["bw_min_drawn_mhz"] == drawn["bw_min_mhz"]
    assert found["bw_max_drawn_mhz"] == drawn["bw_max_mhz"]
    assert 0.7 < found["bw_min_mhz"] / drawn["bw_min_mhz"] < 0.9
    assert 1.1 < found["bw_max_mhz"] / drawn["bw_max_mhz"] < 1.4
    assert found["zero_error_offset_worst_ps"] == pytest.approx(10.0)
    pole_gain = 1 / math.hypot(1, 312.5e6 / 100e6)
    assert found["ref_spur_worst_seed_dbc"] == pytest.approx(
        20 * math.log10(16 * 312.5e6 * 0.29 * 10e-12 * pole_gain), abs=0.01)


def test_seeds_on_the_wrong_side_leave_the_drawn_ends():
    from test_model_corner import TRIMS, corner
    print("every seed above drawn leaves the drawn least bandwidth")
    blocks = corner()
    drawn = mb.ratio_extremes(model.sweep_ratios(blocks, TRIMS, mb.RATIOS, mb.END_CODES))
    found = mb.worst_seed_figures(blocks, TRIMS, seed_figures(low=1.05), drawn)
    assert found["bw_min_mhz"] == drawn["bw_min_mhz"]
    found = mb.worst_seed_figures(blocks, TRIMS, seed_figures(charge_fc=-0.4), drawn)
    assert found["zero_error_offset_worst_ps"] == pytest.approx(-20.0)
    assert found["ref_spur_worst_seed_dbc"] == pytest.approx(
        20 * math.log10(16 * 312.5e6 * 0.29 * 20e-12 / math.hypot(1, 3.125)), abs=0.01)


def test_a_drawn_pump_apart_from_the_pump_run_fails():
    from test_model_corner import TRIMS, corner
    print("matching run's drawn pump 10% off the pump run")
    blocks = corner()
    drawn = mb.ratio_extremes(model.sweep_ratios(blocks, TRIMS, mb.RATIOS, mb.END_CODES))
    with pytest.raises(WaveError):
        mb.worst_seed_figures(blocks, TRIMS, seed_figures(drawn_ratio=0.36), drawn)


# Worst DAC seed

@pytest.mark.parametrize("order", [(13, 21), (21, 13)])
def test_largest_swing_in_both_orders(order):
    swings = {ratio: {13: 61.4, 21: 79.4}[ratio] for ratio in order}
    print(f"swings {swings}")
    assert mb.largest_swing(swings) == (21, 79.4)


@pytest.mark.parametrize("swings", [{}, {13: math.nan}, {13: -1.0, 14: 2.0}])
def test_largest_swing_of_missing_or_garbled_cycles_fails(swings):
    with pytest.raises(ValueError):
        mb.largest_swing(swings)


def test_drawn_jitter_renames_only_the_jitter():
    found = mb.drawn_jitter({"rj_4g0625_ps": 3.9, "rj_7g5_flop_ps": 0.2, "bw_min_mhz": 11.5})
    assert found == {"rj_drawn_4g0625_ps": 3.9, "rj_drawn_7g5_flop_ps": 0.2, "bw_min_mhz": 11.5}


def test_seed_jitter_at_both_carriers():
    blocks = blockfile.read(Path(__file__).resolve().parent / "cases" / "blocks_tt.json").blocks
    found = mb.seed_jitter(blocks, (8,) * 16, 0.86, 6.0, ratios=(13, 18, 24))
    for name in mb.CARRIERS.values():
        total = found[f"rj_{name}_ps"]
        noise = found[f"rj_noise_{name}_ps"]
        tone = found[f"rj_limit_cycle_{name}_ps"]
        print(f"{name}: {total:.2f} ps from {noise:.2f} random and {tone:.2f} limit cycle")
        assert total == pytest.approx(math.hypot(noise, tone))
        assert tone > 1.0
        sources = [value for key, value in found.items() if key.startswith(f"rj_noise_{name}_")
                   and key != f"rj_noise_{name}_ps"]
        assert math.sqrt(sum(value ** 2 for value in sources)) == pytest.approx(noise, rel=1e-6)
        assert found["limit_cycle_pp_ps"] >= found[f"limit_cycle_pp_{name}_ps"]
    assert found["limit_cycle_pp_ratio"] in (13, 18, 24)


def test_run_dac_seeds_takes_the_drawn_dac_as_its_lsb(monkeypatch, tmp_path):
    print("copy 0 is the drawn DAC, and seed 2 steps by 6 LSB into code 700 of 0.5 uA LSBs")
    nominal = 15e-6 + 0.5e-6 * np.arange(1024)
    seeds = np.array([nominal, nominal, nominal.copy()])
    seeds[2][700:] += 5 * 0.5e-6
    seeds[1][1000:] += 40 * 0.5e-6
    monkeypatch.setattr(mb.dac, "seed_cells", lambda corner: ([["cell"]] * 3, 398))
    monkeypatch.setattr(mb.dac, "lock_point", lambda corner, folder: (0.40, 0.48))
    monkeypatch.setattr(mb.dac, "seed_currents",
                        lambda corner, folder, cells, vctl, vbp, started: seeds)
    found = mb.run_dac_seeds(FakeCorner(), tmp_path)
    assert found == {"dac_seed_step_lsb": pytest.approx(6.0), "dac_seed": 2,
                     "dac_seed_code": 700}


@pytest.mark.parametrize("f_hz, caps", [(4.9e9, [2.6e-12]), (9e9, [2.6e-12, 1.8e-12]),
                                        (12e9, [2.6e-12, 1 / (50 * 12e9)])])
def test_pole_run_reruns_at_its_own_step_cap(monkeypatch, tmp_path, f_hz, caps):
    used = []

    def fake_run(deck, folder, retries, read):
        text = Path(deck).read_text()
        used.append(float(text.split("tran 1p ")[1].split()[2]))
        return mb.Sweep(460, {8: f_hz}, {8: 0.4}, {8: 23e-6}, 0.48, 1.6e-9)

    monkeypatch.setattr(mb.spice, "run_with_retries", fake_run)
    pole = mb.run_pole(FakeSpiceCorner(), tmp_path)
    print(f"pole run at {f_hz / 1e9:g} GHz used caps {used}")
    assert used == pytest.approx(caps, rel=1e-3)
    assert pole.f_hz[8] == f_hz


def test_dac_step_deck_alters_only_the_changed_lines(tmp_path):
    print("the code lines hold each code at its op, altered only where they change")
    path = mb.dac_step_deck(FakeSpiceCorner(), [(0.40, [459, 460, 461]), (0.41, [100])], 0.48,
                            tmp_path / "dac.sp")
    lines = path.read_text().splitlines()
    control = lines[lines.index(".control"):]
    level = {line: 0 for line in mb.decks.CODE}
    level.update({line: bit for line, bit in mb.decks.code_bits(0).items()})
    held, alters = [], []
    count = 0
    for line in control:
        if line.startswith("alter V") and not line.startswith("alter Vhold"):
            name, value = line.split()[1][1:], float(line.split()[-1])
            level[name] = round(value / 0.7)
            count += 1
        elif line.startswith("print i_"):
            code = int(line.split("_")[-1])
            assert level == mb.decks.code_bits(code), code
            held.append(code)
            alters.append(count)
            count = 0
    assert held == [0, 1023, 459, 460, 461, 0, 1023, 100]
    # 460 to 461 sets binary bit 0 alone, and 461 back to 0 clears bits 0, 2 and 3 and
    # unary cells 1 to 14
    assert alters[4] == 1 and alters[5] == 17
