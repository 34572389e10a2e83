"""Loop bench parts: the logic's log, the settling trace, the fitted divider and the step model."""

import math

import numpy as np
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


def test_regular_start_meets_the_second_edge_after_the_early_pulse():
    # Edges at 0.2 ns (inside the early pulse), 0.73 ns (closes it), 3.81 ns and 7.0 ns
    edges = np.array([0.2, 0.73, 3.81, 7.0]) * 1e-9
    start = loop.regular_start(edges)
    assert start == pytest.approx(3.81e-9)
    # The first edge after the pulse never starts the regular cycles
    assert start > 3e-9


@pytest.mark.parametrize("edges", [
    [0.73e-9],                  # only the edge that closes the early pulse
    [0.73e-9, 2.5e-9],          # second edge too soon after the start
    [],                         # no edge at all
])
def test_regular_start_fails_without_a_settled_second_edge(edges):
    with pytest.raises(spice.SpiceError):
        loop.regular_start(np.array(edges))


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
    assert [levels[f"code{i}"] for i in range(10)] == [0, 0, 1, 1, 1, 1, 0, 0, 1, 0]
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
    assert predicted[10:] == pytest.approx(answer)
    error = phase.step_comparison(measured, predicted, 10, decay)
    print(f"model error {error[0]:.4f} %, fitted g {error[3]:.4f}")
    assert error[0] == pytest.approx(0, abs=1e-6)
    assert error[3] == pytest.approx(0.28, rel=1e-4)

    # A loop with g 20% high fails the comparison
    faster = model.simulate(params.__class__(**{**params.__dict__, "g": 0.336}), cycles=16,
                            phase0_ps=-100.0).phase_ps + 3.0
    error = phase.step_comparison(np.concatenate((settled, faster)), predicted, 10, decay)
    assert error[0] >= 20
    with pytest.raises(WaveError):
        loop.step_model(params, measured, 2)
