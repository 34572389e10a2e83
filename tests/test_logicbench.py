"""Logic bench plant and lock times."""

import json
import math
import re
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

from weft import blockfile, logicbench, model
from weft.logicbench import cases, harness, plant, runner
from weft.logicbench.plant import Plant, Ring, Settings

F_REF_HZ = 312.5e6
T_REF_PS = 3200.0
CODES = (0, 64, 460, 959, 1023)
LNF_PER_CODE = math.log(1.13) / 460
ALPHA = 1.16
BAND = 10
TRIM = 5
FAST_SETTLE_S = 1e-15


def band_curve(band, f_centre_hz, codes=CODES):
    """A band with ln f linear in code and d ln f / d ln I_ctl = ALPHA."""
    return model.BandCurve(
        band, codes,
        tuple(f_centre_hz * math.exp(LNF_PER_CODE * (code - 460)) for code in codes),
        tuple(100.0 * math.exp(LNF_PER_CODE * (code - 460) / ALPHA) for code in codes))


def corner(**changes):
    """Band 10 runs at 5 GHz at the centre code, and the bands step by 4.5% in ln f."""
    values = dict(
        corner="tt",
        bands=tuple(band_curve(band, 5e9 * math.exp(-0.045 * (band - BAND)))
                    for band in range(16)),
        pump_ratio=tuple(0.25 * (0.5 + trim / 10) for trim in range(16)),
        detector_slope=1.0,
        pole_hz=100e6,
        vctl_noise=(model.Spectrum("pump", (1e3, 1e9), (1e-24, 1e-24)),),
        ring_noise=(model.Spectrum("ring", (1e3, 1e9), (1e-8, 1e-14), 5e9),),
        flop_sigma_ps=1e-6,
    )
    values.update(changes)
    return model.CornerBlocks(**values)


def dac_lines(code):
    """weft_pkg::dac_lines: unary cell i steers (line low) when code[9:5] >= i."""
    unitb = sum(1 << (i - 1) for i in range(1, 32) if (code >> 5) < i)
    return ~code & 0x1F, unitb


def run_errors(bench_plant, cycles, ratio=16, cp_en=False, code=460):
    """Phase error at each reference edge, with the divided edges taken as they fall."""
    errors = []
    for n in range(cycles):
        edge = bench_plant.cycle(n * T_REF_PS, Settings(BAND, code, TRIM, cp_en, True))
        errors.append(edge.error_ps)
        while bench_plant.peek_edge() is not None:
            bench_plant.take_edge(ratio)
    return np.array(errors)


# Phase and drift

def test_fast_ring_moves_the_phase_early():
    blocks = corner()
    ring = Ring(blocks)
    scale = 1.01 * 16 * F_REF_HZ / ring.f_hz(BAND, 460)
    errors = run_errors(Plant(blocks, FAST_SETTLE_S, scale=scale), 12)
    steps = np.diff(errors[1:])
    print(f"phase steps {steps.round(2)} ps")
    assert errors[0] == pytest.approx(0.0, abs=1e-6)
    assert np.allclose(steps, -T_REF_PS * 0.01 / 1.01, atol=0.05)


def test_drift_moves_the_phase_like_the_scale():
    blocks = corner()
    ring = Ring(blocks)
    bench_plant = Plant(blocks, FAST_SETTLE_S, scale=16 * F_REF_HZ / ring.f_hz(BAND, 460))
    bench_plant.drift = 0.99
    errors = run_errors(bench_plant, 12)
    steps = np.diff(errors[1:])
    print(f"phase steps {steps.round(2)} ps")
    assert np.allclose(steps, T_REF_PS * 0.01 / 0.99, atol=0.05)


def test_pump_removes_the_error_as_the_model_does():
    blocks = corner()
    ring = Ring(blocks)
    scale = 1.002 * 16 * F_REF_HZ / ring.f_hz(BAND, 460)
    errors = run_errors(Plant(blocks, FAST_SETTLE_S, scale=scale), 40, cp_en=True)
    g = model.loop_gain(blocks, BAND, 460, TRIM)
    params = model.LoopParams(g=g, pole_hz=blocks.pole_hz, step_lsb=0.0, acquire_steps_lsb=(),
                              acquire_changes=(), sigma_ps=0.0)
    drift = -T_REF_PS * 0.002 / 1.002
    expected = model.simulate(params, 39, phase0_ps=errors[1], drift0_ps=drift).phase_ps
    print(f"g {g:.3f}, plant {errors[1:8].round(2)}, model {expected[:7].round(2)}")
    assert np.allclose(errors[1:], expected, atol=0.02 * abs(drift / g))
    assert errors[-1] == pytest.approx(drift / g, rel=0.05)


def test_bias_start_reaches_one_percent_at_the_settle_time():
    blocks = corner()
    settle_s = 40e-9
    bench_plant = Plant(blocks, settle_s)
    bench_plant.bias_on_ps = 0.0
    level = bench_plant.bias_level(settle_s * 1e12 - 1, settle_s * 1e12 + 1)
    assert level == pytest.approx(0.99, abs=1e-4)
    assert bench_plant.bias_level(0.0, 1.0) < 0.01


# Control lines

def test_code_decode_at_both_ends_and_a_unary_boundary():
    for code in (0, 1023, 31, 32, 33, 460):
        assert plant.code_from_lines(*dac_lines(code)) == code
    with pytest.raises(ValueError):
        bitb, unitb = dac_lines(64)
        plant.code_from_lines(bitb, unitb ^ 0b101)
    with pytest.raises(ValueError):
        plant.code_from_lines(0, 1 << 31)


def test_band_decode():
    assert plant.band_from_segments(0) == 0
    assert plant.band_from_segments(0b11111) == 5
    assert plant.band_from_segments(0x7FFF) == 15
    for garbled in (0b101, 0b10, 1 << 15):
        with pytest.raises(ValueError):
            plant.band_from_segments(garbled)


def test_error_wrap():
    assert plant.wrap_ps(1700.0, T_REF_PS) == pytest.approx(-1500.0)
    assert plant.wrap_ps(-1700.0, T_REF_PS) == pytest.approx(1500.0)
    assert plant.wrap_ps(100.0, T_REF_PS) == pytest.approx(100.0)
    assert plant.wrap_ps(-3300.0, T_REF_PS) == pytest.approx(-100.0)


# Parameter file

def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "blocks.json"
    run = {"bench": "model", "corner": "tt", "commit": "0" * 40}
    blockfile.write(path, blockfile.BlocksFile(corner(), 37.6, run))
    item = plant.load_parameters(path)
    assert item.blocks == corner()
    assert item.settle_s == pytest.approx(37.6e-9)


def test_missing_or_garbled_parameter_file_raises(tmp_path):
    with pytest.raises(ValueError):
        plant.load_parameters(tmp_path / "absent.json")
    garbled = tmp_path / "garbled.json"
    garbled.write_text("{\"run\": ")
    with pytest.raises(ValueError):
        plant.load_parameters(garbled)
    run = {"bench": "model", "corner": "tt", "commit": "0" * 40}
    data = {"run": run, "bias_settle_ns": 37.6, "blocks": model.blocks_to_dict(corner())}
    del data["blocks"]["pole_hz"]
    short = tmp_path / "short.json"
    short.write_text(json.dumps(data))
    with pytest.raises(ValueError):
        plant.load_parameters(short)


# Ring and search

def test_borrowed_band_keeps_its_own_centre():
    blocks = corner()
    bands = list(blocks.bands)
    bands[0] = model.BandCurve(0, (460.0,), (7.3e9,), (100.0,))
    ring = Ring(replace(blocks, bands=tuple(bands)))
    print(ring.notes)
    assert ring.notes == ["band 0 takes the shape of band 1"]
    assert ring.f_hz(0, 460) == pytest.approx(7.3e9)
    assert ring.f_hz(0, 1023) / ring.f_hz(0, 460) == pytest.approx(
        ring.f_hz(1, 1023) / ring.f_hz(1, 460))


def test_reference_search_keeps_the_nearer_count():
    ring = Ring(corner())
    # 5 GHz lands on band 10's centre, and 5.1 GHz between bands 9 and 10
    assert plant.reference_search(ring, 16).band == BAND
    pick = plant.reference_search(ring, 16, scale=5.0 / 5.1)
    counts = pick.counts
    print(f"band {pick.band}, alternate {pick.alternate}, counts {counts[9]:.2f} {counts[10]:.2f}")
    nearer = min((9, 10), key=lambda band: abs(counts[band] - 64))
    assert pick.band == nearer == 10
    other = plant.reference_search(ring, 16, scale=5.0 / 5.17)
    assert other.band == 9 and other.alternate is None
    # Scale the ring so that 64 lies halfway between two bands' counts
    middle = 0.5 * (ring.f_hz(9, 460) + ring.f_hz(10, 460))
    tied = plant.reference_search(ring, 16, scale=16 * F_REF_HZ / middle)
    assert {tied.band, tied.alternate} == {9, 10}
    assert tied.accepts(9) and tied.accepts(10) and not tied.accepts(8)


# Lock times through the RTL

def test_lock_times_and_trace(tmp_path):
    blocks = corner()
    times = logicbench.lock_times(blocks, 40e-9, tmp_path, ratios=(13, 16, 24))
    print(times)
    assert sorted(times["cold_start_us"]) == [13, 16, 24]
    assert sorted(times["acquire_cycles"]) == [13, 16, 24]
    assert all(64 <= cycles < logicbench.ACQUIRE_LIMIT_CYCLES
               for cycles in times["acquire_cycles"].values())

    # Bias wait, five 64-cycle counts, trim and a lock window come first
    least_us = (32 + 5 * 64 + 1 + 64) * T_REF_PS / 1e6
    for value in (*times["cold_start_us"].values(), times["rate_up_us"], times["rate_down_us"]):
        assert least_us - (32 * T_REF_PS / 1e6) <= value <= 4.0
    for value in times["cold_start_us"].values():
        assert value >= least_us

    trace = json.loads((tmp_path / "trace.json").read_text())
    assert set(trace) == {"cold_start_16", "rate_up", "rate_down"}
    cold = trace["cold_start_16"]
    assert cold[0]["step"] == "write 0x00 0x01" and cold[0]["cycle"] == 0
    entered = [step["step"] for step in cold]
    assert entered.index("enter BIAS") < entered.index("enter SEARCH") < entered.index(
        "enter LOCKED")
    locked = next(step for step in cold if step["step"] == "enter LOCKED")
    assert locked["time_ns"] == pytest.approx(times["cold_start_us"][16] * 1e3, abs=0.01)
    assert locked["status"] & 0x01
    assert trace["rate_up"][0]["step"] == "write 0x01 0x18"


def test_lock_times_raise_when_the_ring_cannot_reach(tmp_path):
    slow = corner(bands=tuple(band_curve(band, 2e9 * math.exp(-0.045 * band))
                              for band in range(16)))
    with pytest.raises(runner.LogicBenchError):
        logicbench.lock_times(slow, 40e-9, tmp_path, ratios=(16,))


# Checks that the bench runs every cycle

def bench_at(cycle_rises):
    """A bench without a simulator, its plant holding divided edges at the given times."""
    bench = harness.Bench(None, corner(), 40e-9)
    bench.plant = Plant(bench.blocks, 40e-9)
    bench.plant.rises.extend(cycle_rises)
    return bench


def sample(lock, error_ps, state=harness.STATE["LOCKED"]):
    return harness.Sample(cycle=100, time_ns=320.0, state=state, lock=lock, lol=False,
                          cal_fail=False, band=BAND, code=460, ratio=16, status=0,
                          error_ps=error_ps)


def test_false_lock_check():
    end = 100 * T_REF_PS
    right = [end - k * T_REF_PS for k in range(64)]
    double = right + [time - T_REF_PS / 2 for time in right]
    cases = [(right, True, 5.0, False), (right, True, -150.0, True), (right, True, 150.0, True),
             (double, True, 0.0, True), (right[:60], True, 0.0, True), (double, False, 0.0, False)]
    for rises, lock, error, flagged in cases:
        bench = bench_at(sorted(rises))
        bench.check_lock(sample(lock, error), end)
        print(f"{len(rises)} edges, lock {lock}, error {error}: {bench.record.false_locks}")
        assert bool(bench.record.false_locks) == flagged


def test_ratio_check_allows_a_change_only_at_a_divided_edge_or_in_reset():
    bench = bench_at([])
    bench.previous_state = harness.STATE["LOCKED"]
    bench.check_ratio(13, harness.STATE["LOCKED"])
    bench.ratio_seen = 24
    bench.check_ratio(24, harness.STATE["SEARCH"])
    assert not bench.record.ratio_slips
    bench.check_ratio(13, harness.STATE["SEARCH"])
    assert len(bench.record.ratio_slips) == 1
    bench.previous_state = harness.STATE["RESET"]
    bench.check_ratio(20, harness.STATE["RESET"])
    assert len(bench.record.ratio_slips) == 1


def test_a_case_with_a_false_lock_is_a_miss():
    bench = bench_at([])
    assert cases.judged(bench, "case", "lock", "lock at 1 us", True).passed
    bench.record.false_locks.append((10, 128, 0.0))
    outcome = cases.judged(bench, "case", "lock", "lock at 1 us", True)
    print(outcome.line())
    assert not outcome.passed and outcome.line().endswith("miss")


def test_trace_is_timed_from_the_last_write():
    steps = [{"step": "enter RESET", "cycle": 0, "time_ns": 0.0},
             {"step": "write 0x01 0x10", "cycle": 1, "time_ns": 3.2},
             {"step": "write 0x00 0x01", "cycle": 3, "time_ns": 9.6},
             {"step": "enter BIAS", "cycle": 4, "time_ns": 12.8}]
    trace = cases.from_last_write(steps)
    assert [step["cycle"] for step in trace] == [0, 1]
    assert trace[1]["time_ns"] == pytest.approx(3.2)
    with pytest.raises(ValueError):
        cases.from_last_write(steps[:1])


# Checks of the new cases

def test_acquire_stints_split_runs_and_name_the_next_state():
    names = ["BIAS", "ACQUIRE", "ACQUIRE", "ACQUIRE", "SEARCH", "TRIM", "ACQUIRE", "FAIL",
             "ACQUIRE", "ACQUIRE"]
    samples = [sample(False, None, harness.STATE[name]) for name in names]
    stints = cases.acquire_stints(samples)
    print(stints)
    assert stints == [(3, "SEARCH"), (1, "FAIL"), (2, "still ACQUIRE")]
    assert cases.acquire_stints(samples[:1]) == []


def test_plant_counts_rising_divided_edges_only():
    blocks = corner()
    ring = Ring(blocks)
    bench_plant = Plant(blocks, FAST_SETTLE_S, scale=16 * F_REF_HZ / ring.f_hz(BAND, 460))
    run_errors(bench_plant, 20)
    print(f"rising edges in 20 cycles: {bench_plant.rise_count}")
    assert bench_plant.rise_count in (19, 20, 21)


class StoppedBench:
    """Steps that hand out one divided edge a cycle and lock and lol as given."""

    def __init__(self, levels):
        self.levels = list(levels)
        self.plant = type("EdgeCounter", (), {"rise_count": 0})()
        self.reference = True

    async def step(self):
        assert not self.reference
        lock, lol = self.levels.pop(0)
        self.plant.rise_count += 1
        return replace(sample(lock, None), lol=lol)


def test_watchdog_check_counts_edges_and_flags_late_action():
    import asyncio

    on_time = [(True, False)] * 10 + [(False, True)] * 20
    misses, acted = asyncio.run(cases.stopped(StoppedBench(on_time), len(on_time)))
    assert (misses, acted) == ([], 11)

    late = [(True, False)] * 13 + [(False, True)] * 17
    misses, acted = asyncio.run(cases.stopped(StoppedBench(late), len(late)))
    print(misses[:2], acted)
    assert acted == 14 and [edges for edges, _, _ in misses] == [12, 13]

    relapse = [(True, False)] * 10 + [(False, True)] * 10 + [(True, True)] + [(False, True)] * 9
    misses, _ = asyncio.run(cases.stopped(StoppedBench(relapse), len(relapse)))
    assert [edges for edges, _, _ in misses] == [21]


def test_acquire_limit_matches_the_rtl():
    text = (Path(logicbench.ROOT) / "rtl" / "weft_pkg.sv").read_text()
    match = re.search(r"ACQUIRE_LIMIT = 10'd(\d+);", text)
    assert match, "ACQUIRE_LIMIT not found in weft_pkg.sv"
    assert int(match.group(1)) == logicbench.ACQUIRE_LIMIT_CYCLES
