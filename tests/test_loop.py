"""Loop bench parts: the logic's log, the settling trace, the fitted divider and the step model."""

import math

import numpy as np
from dataclasses import replace
import pytest

from weft import decks, loop, model, phase, spice
from weft.presets import Point, Presets
from weft.wave import WaveError

LOG = """weft_cosim: boot done at 0.193 ns, band 8 trim 14 code 301 ratio 16 step 1/32
cycle 0 code 301 state 4 early 0
cycle 1 code 309 state 4 early 1
cycle 2 code 317 state 4 early 0
cycle 3 code 309.03125 state 5 early x
"""


def write_log(folder, text=LOG):
    path = folder / "ctrl.log"
    path.write_text(text)
    return path


def test_control_log_fields(tmp_path):
    codes, states, early = loop.read_control_log(write_log(tmp_path))
    assert codes.tolist() == [301, 309, 317, 309.03125]
    assert states.tolist() == [4, 4, 4, 5]
    assert early.tolist() == [0, 1, 0, -1]


def test_control_log_missing_or_empty(tmp_path):
    with pytest.raises(spice.SpiceError):
        loop.read_control_log(tmp_path / "ctrl.log")
    with pytest.raises(spice.SpiceError):
        loop.read_control_log(write_log(tmp_path, "cycle one code 3\n"))


def presets_at(code=301, f_hz=5.0e9):
    return Presets(band=8, code=code, vctl_v=0.4, lsb_ppm=400.0,
                   points=[Point(8, code, f_hz, 0.4, 20e-6)])


def test_model_start_reads_the_pipeline(tmp_path):
    codes, states, early = loop.read_control_log(write_log(tmp_path))
    trace = loop.Trace(np.zeros(3), np.zeros(3), codes, states, 0.0, {"early": early})
    start = loop.model_start(trace, 1, presets_at())

    # The code in force during the first regular cycle is on the line after it
    assert start["code0"] == 317
    assert start["earlier_signs"] == [1, -1]

    # 16 LSB above a 5 GHz preset at 400 ppm runs fast, so the divided clock drifts early
    expected = (1 - math.exp(400e-6 * 16)) * 3.2e-9 * 1e12
    assert start["drift0_ps"] == pytest.approx(expected, rel=1e-9)
    assert start["drift0_ps"] < -20


def test_model_start_refuses_unknown_decisions(tmp_path):
    codes, states, early = loop.read_control_log(write_log(tmp_path))
    trace = loop.Trace(np.zeros(3), np.zeros(3), codes, states, 0.0, {"early": early})
    with pytest.raises(spice.SpiceError):
        loop.model_start(trace, 3, presets_at())
    with pytest.raises(spice.SpiceError):
        loop.model_start(trace, 0, presets_at())


def test_settling_trace_from_files(tmp_path):
    write_log(tmp_path)
    t = np.arange(0, 8e-9, 1e-12)
    ref = 0.35 * (1 + np.sign(np.sin(2 * np.pi * 312.5e6 * (t - 1e-9))))
    fb = 0.35 * (1 + np.sign(np.sin(2 * np.pi * 312.5e6 * (t - 1.02e-9))))
    advance = np.full_like(t, 3.0)
    vctl = np.full_like(t, 0.4)
    rows = np.column_stack([t, ref, t, fb, t, advance, t, vctl])
    np.savetxt(tmp_path / "settling.txt", rows)
    trace = loop.read_settling(tmp_path, 0.7, 12.0)
    assert trace.codes.size == 4
    assert trace.extra["early"].tolist() == [0, 1, 0, -1]
    assert trace.fb_edges[0] - trace.ref_edges[0] == pytest.approx(20e-12, abs=2e-12)
    assert trace.seconds == 12.0


def test_regular_start_meets_the_first_edge_after_the_early_pulse():
    # Edges at 0.2 ns (inside the early pulse), then 0.73 ns, 3.81 ns and 7.0 ns
    print("regular start at tt-like edges")
    assert loop.regular_start(np.array([0.2, 0.73, 3.81, 7.0]) * 1e-9) == pytest.approx(0.73e-9)
    # At ff the first edge after the pulse came at 2.87 ns and must be met
    assert loop.regular_start(np.array([0.25, 2.866, 6.07]) * 1e-9) == pytest.approx(2.866e-9)


@pytest.mark.parametrize("edges", [
    [0.2e-9],                   # only an edge inside the early pulse
    [0.55e-9, 3.6e-9],          # first edge too close to the early pulse for a reference edge
    [],                         # no edge at all
])
def test_regular_start_fails_without_an_edge_clear_of_the_early_pulse(edges):
    with pytest.raises(spice.SpiceError):
        loop.regular_start(np.array(edges))


def test_locating_run_holds_the_pump_off(tmp_path):
    print("locating deck without the pump's enable from the logic")
    found = replace(presets_at(), nodeset={"vbp": 0.45})
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    off = loop.check_deck(corner, found, tmp_path / "off.sp", 8, 325, 1.0, 7e-9,
                          pump=False).read_text()
    on = loop.check_deck(corner, found, tmp_path / "on.sp", 8, 325, 1.0, 7e-9).read_text()
    assert "Xoff_cp_en 0 vdd vdd cp_en" in off and "Xdrv_cp_en" not in off
    assert "v(cp_en)=0.0000" in off
    assert "Xdrv_cp_en" in on and "Xoff_cp_en" not in on


def test_transistor_decks_hold_the_tspc_cells_precharged(tmp_path):
    print("precharged TSPC nodes held high in the locating and transistor decks")
    found = replace(presets_at(), nodeset={"vbp": 0.45})
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    for pump in (False, True):
        lines = loop.check_deck(corner, found, tmp_path / f"deck{pump}.sp", 8, 325, 1.0, 7e-9,
                                pump=pump).read_text().splitlines()
        assert loop.PRECHARGED_HIGH in lines
        assert lines.index(loop.PRECHARGED_HIGH) < lines.index(".control")
    held = loop.PRECHARGED_HIGH.split()[1:]
    assert len(held) == 4 and all(value.endswith("={vdd}") for value in held)

    # Name only the TSPC cells of the divider and nodes that their cell has
    divider = (decks.ROOT / "levels/divider.sp").read_text()
    cell = (decks.ROOT / "cells/div23_tspc.sp").read_text().split()
    for value in held:
        path = value[value.index("(") + 1:value.index(")")].split(".")
        assert path[:2] == ["xcore", "xdiv"] and path[3] in cell
        assert any(line.split()[0].lower() == path[2] and line.split()[-1] == "div23_tspc"
                   for line in divider.splitlines() if line.strip())


def test_ring_counts_known_and_a_slip_caught():
    period = 200e-12
    ring = np.arange(100) * period
    fb = ring[[2, 18, 34, 50]] + 123e-12
    assert list(loop.ring_counts(fb, ring)) == [16, 16, 16]
    fb = ring[[2, 18, 35, 51]] + 123e-12
    assert list(loop.ring_counts(fb, ring)) == [16, 17, 16]
    with pytest.raises(spice.SpiceError):
        loop.ring_counts(fb[:1], ring)


def test_divider_timing_from_known_edges():
    ring = 1e-9 + np.arange(400) * 200e-12
    rises = np.array([0.41e-9, ring[20] + 95e-12, ring[36] + 95e-12, ring[52] + 95e-12])
    falls = np.array([0.51e-9, rises[1] + 1.6e-9, rises[2] + 1.6e-9])
    divider = loop.divider_timing(ring, rises, falls)
    print(divider)
    assert divider.delay_s == pytest.approx(95e-12)
    assert divider.high_s == pytest.approx(1.6e-9)

    # Leave out the early pulse, whose high time is 0.1 ns
    with pytest.raises(spice.SpiceError):
        loop.divider_timing(ring, rises[:1], falls[:1])
    with pytest.raises(WaveError):
        loop.divider_timing(ring[::-1], rises, falls)


def test_divider_delay_averaged_across_a_ring_period():
    print("divided-clock edges 197 ps and 201 ps after a ring edge, 200 ps apart")
    ring = 1e-9 + np.arange(400) * 200e-12
    rises = np.array([ring[20] + 197e-12, ring[36] + 201e-12])
    falls = rises + np.array([1.6e-9, 1.7e-9])
    divider = loop.divider_timing(ring, rises, falls)
    print(divider)
    assert divider.delay_s == pytest.approx(199e-12, abs=0.01e-12)
    assert divider.high_s == pytest.approx(1.65e-9)
    early = loop.divider_timing(ring, rises - 4e-12, falls)
    assert early.delay_s == pytest.approx(195e-12, abs=0.01e-12)


@pytest.mark.parametrize("high_s", [1.2e-9, 1.6e-9, 1.9e-9])
def test_fitted_divider_edge_and_high_time(high_s):
    presets = Presets(band=8, code=301, vctl_v=0.4, lnf_per_vctl=(0.0, 0.0, math.log(5e9)),
                      c_vctl_f=700e-15, c_diode_f=1e-15, c_dac_f=200e-15, gm_s=300e-6)
    divider = loop.Divider(95e-12, high_s)
    hold_s, first_fb_s, first_edge_s = loop.settling_times(presets, divider)
    assert first_edge_s - decks.EARLY_PULSE[1] >= loop.START_POLES * presets.tau_s
    assert first_fb_s - first_edge_s == pytest.approx(loop.PHASE_STEP_S)
    lines = loop.fit_subcircuit(presets, divider, first_fb_s, hold_s, 0.7)
    assert "Cfit vctl vss 4.990000e-13" in lines

    # Evaluate the divided clock's phase at the locked frequency, advance zero
    text = [line for line in lines if line.startswith("Bfb")][0]
    level = float(text.rsplit("- ", 1)[1].split(")")[0])
    theta = float(text.split(") + ")[-1].split(")")[0])
    t = np.arange(hold_s, hold_s + 2 * loop.T_REF_S, 0.1e-12)
    high = np.sin(2 * math.pi * 312.5e6 * (t - 95e-12) + theta) > level
    rises = t[1:][high[1:] & ~high[:-1]]
    falls = t[1:][~high[1:] & high[:-1]]
    print(f"high {high_s * 1e9} ns: rises {rises * 1e9} ns, falls {falls * 1e9} ns")
    assert rises[0] == pytest.approx(first_fb_s, abs=0.2e-12)
    assert falls[falls > rises[0]][0] - rises[0] == pytest.approx(high_s, abs=0.3e-12)
    assert not high[0]


def test_fitted_ring_refuses_a_load_below_the_dac():
    presets = Presets(band=8, code=301, vctl_v=0.4, lnf_per_vctl=(0.0, 0.0, math.log(5e9)),
                      c_vctl_f=200e-15, c_diode_f=1e-15, c_dac_f=200e-15, gm_s=300e-6)
    with pytest.raises(spice.SpiceError):
        loop.fit_subcircuit(presets, loop.Divider(95e-12, 1.6e-9), 8e-9, 7e-9, 0.7)


def test_line_levels_follow_the_boot_drive():
    presets = Presets(band=7, code=316, vctl_v=0.4)
    levels = loop.line_levels(presets, 14, 316, decks.CODE + decks.TRIM + ["cp_en", "bias_en"])
    # 316 is 9 unary cells of 32 and 28 = 0b11100, each line low where its source steers
    assert [levels[f"bitb{i}"] for i in range(5)] == [1, 1, 0, 0, 0]
    assert [levels[f"unitb{i}"] for i in range(1, 32)] == [0] * 9 + [1] * 22
    assert [levels[f"trim{i}"] for i in range(4)] == [0, 1, 1, 1]
    assert levels["cp_en"] == 0 and levels["bias_en"] == 1
    assert "seg0" not in levels
    with_segments = loop.line_levels(presets, 14, 316, decks.SEG)
    assert sum(with_segments.values()) == 7 and with_segments["seg6"] == 1
    with pytest.raises(spice.SpiceError):
        loop.line_levels(presets, 14, 316, ["bias_fast_typo"])
    line = decks.initial_levels({"code0": 1, "cp_en": 0}, 0.7)
    assert line == ".ic v(code0)=0.7000 v(cp_en)=0.0000"


def test_reference_step_delays_the_later_edges():
    lines = decks.reference(4e-9, step=(2, 100e-12, 4))
    pwl = lines[0].split("pwl(")[1].rstrip(")").split()
    times = [float(value) for value in pwl[0::2]]
    falls = times[1::4]
    print(f"reference edges at {np.round(np.array(falls) * 1e9, 4)} ns")
    assert falls == pytest.approx([4e-9, 7.2e-9, 10.5e-9, 13.7e-9])
    assert np.all(np.diff(times) > 0)
    assert "pulse(" in decks.reference(4e-9)[0]
    with pytest.raises(ValueError):
        decks.reference(4e-9, step=(4, 100e-12, 4))


def proportional_run(gain, decay, drift_ps, start_ps, step_ps=-100.0, step_index=10, cycles=26):
    """Errors of the proportional path through the pole from rest, with a reference step."""
    errors = []
    error, stored = start_ps, 0.0
    for n in range(cycles):
        if n == step_index:
            error += step_ps
        errors.append(error)
        stored = decay * stored + gain * error
        error += drift_ps - (1 - decay) * stored
    return np.array(errors)


def test_step_model_matches_its_own_loop():
    params = model.LoopParams(g=0.28, pole_hz=71e6, sigma_ps=0.0, step_lsb=0.0,
                              acquire_steps_lsb=(), acquire_changes=())
    decay = phase.pole_decay(71e6, 312.5e6)

    # Build a measured run from the same loop: settled at 3 ps, then a step of -100 ps
    settled = np.full(10, 3.0)
    answer = model.simulate(params, cycles=16, phase0_ps=-100.0).phase_ps + 3.0
    measured = np.concatenate((settled, answer))
    predicted = loop.step_model(params, measured, 10)
    assert predicted[:10] == pytest.approx(settled)
    assert predicted[10:] == pytest.approx(answer, abs=1e-3)
    error = phase.step_comparison(measured, predicted, 10, decay)
    print(f"model error {error[0]:.4f} %, fitted g {error[3]:.4f}")
    assert error[0] == pytest.approx(0, abs=1e-3)
    assert error[3] == pytest.approx(0.28, rel=1e-4)

    # A loop with g 20% high fails the comparison
    faster = model.simulate(params.__class__(**{**params.__dict__, "g": 0.336}), cycles=16,
                            phase0_ps=-100.0).phase_ps + 3.0
    error = phase.step_comparison(np.concatenate((settled, faster)), predicted, 10, decay)
    assert error[0] >= 20
    with pytest.raises(WaveError):
        loop.step_model(params, measured, 3)

    # Start from a loop still settling: the model carries the measured pole charge and drift
    measured = proportional_run(0.28, decay, drift_ps=0.8, start_ps=30.0)
    predicted = loop.step_model(params, measured, 10)
    print(f"still settling: {np.round(measured[8:14], 3)} against {np.round(predicted[8:14], 3)}")
    assert predicted == pytest.approx(measured, rel=1e-6, abs=1e-6)


def synthetic_runs(monkeypatch, tmp_path, gain_scale=1.0):
    """Stand-ins for every simulation of the bench, from a known loop."""
    from weft import flop, presets as preset_module

    found = Presets(band=7, code=325, vctl_v=0.398, lnf_per_vctl=(0.0, 0.0, math.log(5e9)),
                    alpha=0.44, lsb_ppm=371.0, icp_a=14e-6, pump_k_a=13.4e-6, ictl_a=21.3e-6,
                    gm_s=344e-6, g_dac_s=20e-6,
                    c_vctl_f=773e-15, c_diode_f=0.6e-15, c_dac_f=123e-15,
                    points=[Point(7, 325, 5e9, 0.398, 21.3e-6)], trim=13)
    divider = loop.Divider(110e-12, 1.6e-9)
    _, _, first = loop.settling_times(found, divider)
    period = loop.T_REF_S

    # Settle from 200 ps at 0.7 a cycle onto a 3 ps offset, with a small f_ref tone
    cycles = loop.SETTLING_CYCLES
    ref = np.concatenate(([decks.EARLY_PULSE[0]], first + np.arange(cycles + 1) * period))
    errors = 3e-12 + 197e-12 * 0.7 ** np.arange(cycles + 1)
    fb = np.concatenate(([decks.EARLY_PULSE[0] + 10e-12], ref[1:] + errors))
    t = np.arange(0, ref[-1] + period / 2, 2e-12)
    advance = 0.2 * np.sin(2 * math.pi * 312.5e6 * t)
    codes = np.concatenate(([325.0, 325.0], 325 + 0.03 * np.sin(np.arange(cycles + 1))))
    states = np.full(codes.size, 4)
    early = np.zeros(codes.size, dtype=int)
    settling = loop.Trace(ref, fb, codes, states, 120.0,
                          {"t": t, "advance_ps": advance, "vctl": np.full(t.size, 0.398),
                           "early": early})

    # Hold the code, correct 30 ps, then answer a 100 ps reference step
    count = loop.REF_STEP_INDEX + loop.COMPARE_CYCLES
    decay = phase.pole_decay(found.pole_hz, 312.5e6)
    check_errors = proportional_run(found.g * gain_scale, decay, 0.5, 30.0) * 1e-12
    check_ref = 4e-9 + np.arange(count) * period
    check_ref[loop.REF_STEP_INDEX:] += 100e-12
    check_fb = np.concatenate(([0.7e-9], check_ref + check_errors))
    ring = np.concatenate([np.linspace(a, b, 17)[:-1] for a, b in zip(check_fb[:-1], check_fb[1:])]
                          + [check_fb[-1:] + np.arange(17) * 200e-12])
    check = loop.Trace(np.concatenate(([0.3e-9], check_ref)), check_fb, np.full(count, 325.0),
                       np.full(count, 4), 300.0, {"ring_edges": ring, "code": 325, "settle": 0})

    monkeypatch.setattr(preset_module, "measure", lambda corner, folder: found)
    monkeypatch.setattr(loop, "run_locate", lambda *args: (3.8e-9, divider, 60.0))
    monkeypatch.setattr(loop, "run_settling", lambda *args: settling)
    monkeypatch.setattr(flop, "offsets_ps", lambda *args: np.linspace(-1.0, 1.0, 30))
    monkeypatch.setattr(loop, "run_check", lambda *args: check)
    return spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)


def test_bench_figures_from_known_runs(monkeypatch, tmp_path):
    corner = synthetic_runs(monkeypatch, tmp_path)
    found = loop.figures(corner, tmp_path)
    for name in ("locked", "spe_ps", "spur_dbc", "model_err_pct", "fine_step_cycle",
                 "spur_cycles", "limit_tone_dbc", "settling_model_err_pct", "settling_minutes"):
        print(f"{name} = {found[name]}")
    assert found["locked"] == 1
    assert found["fine_step_cycle"] == 0
    assert found["spur_cycles"] >= 128
    # The advance carries 0.2 ps at f_ref: beta = 2 pi 5 GHz 0.2 ps
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(math.pi * 5e9 * 0.2e-12), abs=0.5)
    assert found["model_err_pct"] == pytest.approx(0, abs=1e-3)
    assert found["spe_ps"] == pytest.approx(3 + 3 * np.std(np.linspace(-1, 1, 30)), abs=0.01)
    assert found["settling_minutes"] == pytest.approx(2.0)


def test_bench_catches_a_transistor_gain_20_percent_off(monkeypatch, tmp_path):
    corner = synthetic_runs(monkeypatch, tmp_path, gain_scale=1.2)
    found = loop.figures(corner, tmp_path)
    print(f"model_err_pct = {found['model_err_pct']:.2f}")
    assert found["model_err_pct"] >= 20


def test_settle_cycles_cover_three_time_constants():
    presets = Presets(band=7, code=334, vctl_v=0.4, c_vctl_f=855e-15, gm_s=300e-6)
    # tau 2.85 ns: three of them end at 8.55 ns, two cycles after an edge at 4.3 ns
    assert loop.settle_cycles(presets, 4.3e-9) == 2
    assert loop.settle_cycles(presets, 9e-9) == 0
    quick = Presets(band=7, code=334, vctl_v=0.4, c_vctl_f=400e-15, gm_s=300e-6)
    assert loop.settle_cycles(quick, 4.3e-9) == 0


def transistor_deck(tmp_path):
    found = replace(presets_at(), nodeset={"vbp": 0.45, "vbn": 0.3})
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    return loop.check_deck(corner, found, tmp_path / "check.sp", 8, 325, 1.0, 7e-9).read_text()


def test_loop_retries_reach_the_settling_deck():
    """Every retry's edits find their text in the settling run's options."""
    text = loop.N1_LOW + "v(vctl)=0.4\n.options method=gear klu rshunt=1e10 abstol=1e-10\n"
    for label, edits in loop.LOOP_RETRIES:
        assert all(old in text for old in edits), label
    held = [edits for label, edits in loop.LOOP_RETRIES if loop.N1_LOW in edits]
    assert held and all(edits[loop.N1_LOW] == loop.N1_HIGH for edits in held)


def test_transistor_retries_reach_the_transistor_deck(tmp_path):
    print("transistor deck against each retry's edits")
    text = transistor_deck(tmp_path)
    assert "method=trap" in text and "tran 1p 7.000000e-09 0 4p\n" in text
    for label, edits in loop.TRANSISTOR_RETRIES:
        assert all(old in text for old in edits), label
    assert loop.TRANSISTOR_RETRIES[0][0] == "a shunt of 1e11"


def test_gear_retry_restores_the_former_transistor_run(tmp_path):
    text = transistor_deck(tmp_path)
    for old, new in loop.GEAR_CHECK[1].items():
        text = text.replace(old, new)
    assert "method=gear" in text and "method=trap" not in text
    assert "tran 1p 7.000000e-09 0 2p\n" in text


def settling_text(tmp_path):
    presets = Presets(band=8, code=301, vctl_v=0.4, lnf_per_vctl=(0.0, 0.0, math.log(5e9)),
                      c_vctl_f=700e-15, c_diode_f=1e-15, c_dac_f=200e-15, gm_s=300e-6,
                      nodeset={"vbp": 0.45, "vbn": 0.3})
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", tmp_path / "n", tmp_path)
    return loop.settling_deck(corner, presets, tmp_path / "settling.sp", 8,
                              loop.Divider(95e-12, 1.6e-9)).read_text()


@pytest.mark.parametrize("deck, vectors", [
    (transistor_deck, "v(ref_a) v(fb) v(xcore.n3)"),
    (settling_text, "v(ref_a) v(fb_a) v(xfit.advance) v(vctl)"),
])
def test_runs_keep_only_the_vectors_they_write(tmp_path, deck, vectors):
    lines = deck(tmp_path).splitlines()
    saved = [line for line in lines if line.startswith("save ")]
    written = [line for line in lines if line.startswith("wrdata ")]
    assert saved == [f"save {vectors}"]
    assert len(written) == 1 and written[0].endswith(".txt " + vectors)
    tran = next(index for index, line in enumerate(lines) if line.startswith("tran "))
    assert lines.index(saved[0]) < tran < lines.index(written[0])


def test_settling_run_keeps_gear_at_its_cap(tmp_path):
    text = settling_text(tmp_path)
    assert "method=gear" in text and f" 0 {loop.SETTLING_MAX_STEP}\n" in text


def test_bench_prints_its_cpu_minutes(monkeypatch, tmp_path):
    corner = synthetic_runs(monkeypatch, tmp_path)
    monkeypatch.setattr(spice, "cpu_minutes", lambda: 7.25)
    found = loop.figures(corner, tmp_path)
    print(f"cpu_minutes = {found['cpu_minutes']}")
    assert found["cpu_minutes"] == 7.25
