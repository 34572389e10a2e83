"""Divider ratio counts, high time, edge delay, power and run set-up."""

import re
from pathlib import Path

import numpy as np
import pytest

from weft import div, spice
from weft.wave import WaveError, crossings

STEP = 1e-12
RING_STEP = 0.05e-12
INPUT_HZ = 8.25e9


def square(freq, duration, delay=0.0):
    t = np.arange(0.0, duration, STEP)
    v = 0.7 * (((t - delay) * freq) % 1.0 < 0.5)
    return t, v


def divided(t, ratio, high_periods, delay=20e-12, skip=()):
    """Output that rises ratio input periods apart, after the input's rising edges."""
    period = 1 / INPUT_HZ
    phase = ((t - delay) / period) % ratio
    v = 0.7 * (phase < high_periods)
    for start in skip:
        v[(t >= start) & (t < start + ratio * period)] = 0.0
    return v


def pulses(t, rises, high):
    """Output high for high seconds from each rise time."""
    v = np.zeros_like(t)
    for rise in rises:
        v[(t >= rise) & (t < rise + high)] = 0.7
    return v


def two_rate_input(ratio, stop):
    """Input at the locked rate up to the source run's switch, then at 8.25 GHz."""
    period, locked, _ = div.source_plan(ratio)
    switch = div.switch_time(ratio)
    edges = list(np.arange(locked) * period) + list(switch + np.arange(0, stop - switch, 1 / INPUT_HZ))
    t = np.arange(0.0, stop, STEP)
    v = np.zeros_like(t)
    for edge, width in zip(edges, np.diff(edges + [stop])):
        v[(t >= edge) & (t < edge + width / 2)] = 0.7
    return t, v, np.array(edges)


def write_wave(path, t, *signals):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for signal in signals:
        columns.extend([t, signal])
    np.savetxt(path, np.column_stack(columns))


def test_divide_by_n_counts_exactly_n():
    t, vin = square(INPUT_HZ, 6 * 17 / INPUT_HZ)
    vout = divided(t, 17, 8)
    counts = div.output_counts(t, vin, vout, 0.35)
    print(f"counts {counts}")
    assert counts == [17, 17, 17, 17]
    assert div.ratio_is_right(counts, 17)
    assert not div.ratio_is_right(counts, 16)
    assert not div.ratio_is_right(counts, 34)


def test_one_extra_input_edge_is_caught():
    t, vin = square(INPUT_HZ, 6 * 17 / INPUT_HZ)
    vout = divided(t, 17, 8)
    period = 1 / INPUT_HZ
    vout[(t > 60.3 * period) & (t < 60.6 * period)] = 0.0
    vout[(t > 60.6 * period) & (t < 61.2 * period)] = 0.7
    counts = div.output_counts(t, vin, vout, 0.35)
    print(f"counts with an early edge {counts}")
    assert not div.ratio_is_right(counts, 17)


def test_a_missing_output_edge_is_caught():
    t, vin = square(INPUT_HZ, 7 * 17 / INPUT_HZ)
    vout = divided(t, 17, 8, skip=[68 / INPUT_HZ])
    counts = div.output_counts(t, vin, vout, 0.35)
    print(f"counts with a lost edge {counts}")
    assert 34 in counts
    assert not div.ratio_is_right(counts, 17)


def test_too_few_output_edges_count_as_wrong():
    t, vin = square(INPUT_HZ, 3 * 17 / INPUT_HZ)
    vout = divided(t, 17, 8)
    assert div.output_counts(t, vin, vout, 0.35) == []
    assert not div.ratio_is_right([], 17)


def test_count_starts_at_the_first_edge_after_the_switch():
    period = 1 / INPUT_HZ
    t, vin = square(INPUT_HZ, 80 * period)
    rises = np.array([0.3, 5.3, 12.3, 28.3, 44.3, 60.3, 76.3]) * period
    vout = pulses(t, rises, 4 * period)
    counts = div.output_counts(t, vin, vout, 0.35, after=10 * period)
    print(f"counts after the switch {counts}")
    assert counts == [16, 16, 16, 16]
    assert div.output_counts(t, vin, vout, 0.35) == [7, 16, 16, 16]


def test_the_records_first_edge_never_starts_a_period():
    period = 1 / INPUT_HZ
    t, vin = square(INPUT_HZ, 80 * period)
    rises = np.array([12.3, 28.3, 44.3, 60.3, 76.3]) * period
    vout = pulses(t, rises, 4 * period)
    assert div.output_counts(t, vin, vout, 0.35, after=10 * period) == []


def test_high_time_known():
    t, _ = square(INPUT_HZ, 5 * 20 / INPUT_HZ)
    vout = divided(t, 20, 9)
    highs = div.high_times(t, vout, 0.35)
    print(f"high times {highs}")
    assert highs == pytest.approx(9 / INPUT_HZ, abs=2 * STEP)


def test_high_time_is_not_the_low_time():
    t, _ = square(INPUT_HZ, 5 * 20 / INPUT_HZ)
    highs = div.high_times(t, divided(t, 20, 5), 0.35)
    assert highs == pytest.approx(5 / INPUT_HZ, abs=2 * STEP)


def test_chain_delay_longer_than_an_input_period():
    t, vin = square(INPUT_HZ, 5 * 16 / INPUT_HZ)
    middle = divided(t, 2, 1, delay=90e-12)
    vout = divided(t, 16, 8, delay=90e-12 + 80e-12)
    delays = div.chain_delays(t, [vin, middle, vout], 0.35)
    print(f"chain delays {delays * 1e12} ps")
    assert delays == pytest.approx(170e-12, abs=2 * STEP)


def test_chain_delay_is_not_the_last_input_edge():
    t, vin = square(INPUT_HZ, 5 * 16 / INPUT_HZ)
    vout = divided(t, 16, 8, delay=170e-12)
    delays = div.chain_delays(t, [vin, vout], 0.35)
    assert delays == pytest.approx(170e-12 - 1 / INPUT_HZ, abs=2 * STEP)


def test_average_power_known():
    t = np.linspace(0.0, 4e-9, 4001)
    current = -np.where((t * 1e9) % 1.0 < 0.25, 4e-3, 0.0)
    power = div.average_power(t, current, 0.7, 0.0, 4e-9)
    print(f"power {power * 1e3:.4f} mW")
    assert power == pytest.approx(0.7e-3, rel=2e-3)


def test_average_power_window_outside_record_fails():
    t = np.linspace(0.0, 1e-9, 101)
    with pytest.raises(WaveError):
        div.average_power(t, np.zeros_like(t), 0.7, 0.5e-9, 2e-9)


def test_span_picks_both_ends_in_either_order():
    assert div.span([1.4, 1.9, 1.2]) == (1.2, 1.9)
    assert div.span([1.2, 1.9, 1.4]) == (1.2, 1.9)
    assert div.span([1.9, 1.2]) == (1.2, 1.9)


def test_span_of_nothing_fails():
    with pytest.raises(WaveError):
        div.span([])
    with pytest.raises(WaveError):
        div.span([1.0, float("nan")])


def test_flat_output_has_no_high_time():
    t, _ = square(INPUT_HZ, 2e-9)
    with pytest.raises(WaveError):
        div.high_times(t, np.zeros_like(t), 0.35)
    with pytest.raises(WaveError):
        div.chain_delays(t, [np.zeros_like(t), np.zeros_like(t)], 0.35)


def test_ratio_bits_hold_the_complement():
    lines = div.ratio_bits(13).splitlines()
    levels = [line.split()[-1] for line in lines if line.startswith("Vrb")]
    print(f"ratio 13 sources {levels}")
    assert levels == ["0", "{vdd}", "0", "0", "{vdd}"]
    assert [line.split()[-1] for line in div.ratio_bits(24).splitlines() if line.startswith("Vrb")] \
        == ["{vdd}", "{vdd}", "{vdd}", "0", "0"]
    with pytest.raises(WaveError):
        div.ratio_bits(32)


def test_source_plan_switches_on_a_whole_locked_period():
    for ratio in (13, 24):
        period, locked, fast = div.source_plan(ratio)
        switch = div.switch_time(ratio)
        print(f"ratio {ratio}: {locked} locked periods, switch at {switch * 1e9:.3f} ns, {fast} fast periods")
        assert period == pytest.approx(1 / (ratio * 312.5e6))
        assert switch == pytest.approx(locked * period)
        assert fast == 5 * ratio + div.SPARE_PERIODS
    assert div.switch_time(13) == pytest.approx(18 / (13 * 312.5e6))
    assert div.switch_time(24) == pytest.approx(8e-9)
    assert div.source_stop(13) == pytest.approx(div.switch_time(13) + 71 / 8.25e9)


def test_clock_source_gives_both_rates():
    period = 1 / (16 * 312.5e6)
    line = div.clock_source([(period, 5), (1 / INPUT_HZ, 20)])
    assert line.startswith("Vclk clk 0 pwl(") and line.endswith(")")
    body = line.split("pwl(", 1)[1].rstrip(")").replace("\n+", " ")
    numbers = re.findall(r"(\S+) (0|\{vdd\})", body)
    t = np.array([float(time) for time, _ in numbers])
    v = np.array([0.7 if level == "{vdd}" else 0.0 for _, level in numbers])
    assert np.all(np.diff(t) >= 0)
    rises = crossings(t, v, 0.35, "rise")
    print(f"{rises.size} rising edges, first gaps {np.diff(rises)[:6] * 1e12} ps")
    assert rises.size == 25
    assert np.diff(rises[:5]) == pytest.approx(period, rel=1e-4)
    assert np.diff(rises[5:]) == pytest.approx(1 / INPUT_HZ, rel=1e-4)
    assert rises[5] - rises[4] == pytest.approx(period, rel=1e-4)


def test_clock_source_rejects_a_period_shorter_than_its_edges():
    with pytest.raises(WaveError):
        div.clock_source([(50e-12, 3)])


def test_fastest_run_is_sized_from_the_ring():
    stop = div.fastest_stop(24, 10e9)
    assert stop == pytest.approx(0.5e-9 + 150 * 1.03 / 10e9)
    assert div.fastest_stop(24, 5e9) > 1.9 * stop - 1e-9


def test_decks_include_the_netlist_and_have_no_switch(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, Path("/h/header.spice"), Path("/n/cells.spice"), tmp_path)
    for kind in ("source", "fastest"):
        text = div.deck(corner, kind, 17, 9e9)
        assert ".include /n/cells.spice" in text
        assert ".include /h/header.spice" in text
        assert text.rstrip().endswith(".end")
        assert f"echo {spice.DONE}" in text
        assert not re.search(r"^S\w+ ", text, re.MULTILINE)
        assert f"wrdata {kind}_17.txt" in text
    assert "uic" in div.deck(corner, "source", 17)
    assert re.search(r"^tran 2\.4p \S+ 0 6p uic$", div.deck(corner, "source", 17), re.MULTILINE)
    assert re.search(r"^tran 2\.4p \S+ 0 2\.4p$", div.deck(corner, "fastest", 17), re.MULTILINE)
    assert "Xvco" in div.deck(corner, "fastest", 17) and "Xvco" not in div.deck(corner, "source", 17)
    with pytest.raises(WaveError):
        div.deck(corner, "locked", 17)


def test_count_run_known(tmp_path):
    ratio = 13
    stop = div.source_stop(ratio)
    t, vin, edges = two_rate_input(ratio, stop)
    fast = edges[edges >= div.count_start(ratio)]
    vout = pulses(t, [5e-12] + list(fast[1::ratio] + 60e-12), 0.4e-9)
    write_wave(div.wave_path(tmp_path, "fastest", ratio), t, vin, vout)
    waves = div.read_run(tmp_path, "fastest", ratio)
    counts, right, hz = div.count_run(waves, ratio, after=div.count_start(ratio))
    print(f"counts {counts}, input {hz / 1e9:.4f} GHz")
    assert counts == [13, 13, 13, 13] and right
    assert hz == pytest.approx(INPUT_HZ, rel=1e-3)
    counts, right, _ = div.count_run(waves, 12, after=div.count_start(ratio))
    assert not right


def test_locked_run_reads_only_the_locked_part():
    ratio = 13
    period, _, _ = div.source_plan(ratio)
    stop = div.source_stop(ratio)
    t, vin, edges = two_rate_input(ratio, stop)
    switch = div.switch_time(ratio)
    rises = [5e-12, 7 * period + 100e-12]
    fb = pulses(t, rises, 6 * period)
    fb = np.maximum(fb, pulses(t, [switch + 0.3e-9], 3e-9))
    taps = [pulses(t, [7 * period + delay], period) for delay in (30e-12, 60e-12, 80e-12)]
    names = ["in", "out0", "out1", "out2", "fb"]
    waves = {name: (t, v) for name, v in zip(names, [vin] + taps + [fb])}
    waves["idiv"] = waves["ibuf"] = (t, np.zeros_like(t))
    highs, delays = div.locked_run(waves, 0.7, ratio)
    print(f"locked highs {highs * 1e9} ns, delays {delays * 1e12} ps")
    assert highs == pytest.approx([6 * period], abs=2 * STEP)
    assert delays == pytest.approx([100e-12], abs=2 * STEP)


def test_locked_power_uses_the_last_locked_period():
    ratio = 24
    period, _, _ = div.source_plan(ratio)
    stop = div.switch_time(ratio) + 1e-9
    t = np.arange(0.0, stop, STEP)
    rises = [5e-12, 1.4e-9, 1.4e-9 + 3.2e-9, 1.4e-9 + 6.4e-9]
    fb = pulses(t, rises, 1.8e-9)
    idiv = -np.where(t < rises[2], 1e-3, 2e-3)
    ibuf = -np.where(t < rises[2], 3e-3, 1e-3)
    waves = {"fb": (t, fb), "idiv": (t, idiv), "ibuf": (t, ibuf)}
    divider_w, buffer_w = div.locked_power(waves, 0.7, ratio)
    print(f"divider {divider_w * 1e3:.4f} mW, buffer {buffer_w * 1e3:.4f} mW")
    assert divider_w == pytest.approx(1.4e-3, rel=1e-2)
    assert buffer_w == pytest.approx(0.7e-3, rel=1e-2)
    waves["fb"] = (t, pulses(t, rises[:2], 1.8e-9))
    with pytest.raises(WaveError):
        div.locked_power(waves, 0.7, ratio)


def ring(periods):
    """Ring output with the given periods in turn, high for the first half of each.

    The grid is finer than the other waves, because a 1 ps step is 1% of a ring period.
    """
    rises = np.concatenate([[20e-12], 20e-12 + np.cumsum(periods)])
    t = np.arange(0.0, rises[-1] + 40e-12, RING_STEP)
    v = np.zeros_like(t)
    for start, period in zip(rises[:-1], periods):
        v[(t >= start) & (t < start + period / 2)] = 0.7
    return t, v, rises


def test_settle_time_known():
    final = 110e-12
    periods = [final * (1 + 0.2 * (1 - i / 8)) for i in range(8)] + [final] * 40
    t, v, rises = ring(periods)
    settled = div.settle_time(t, v, 0.35)
    print(f"ring settled at {settled * 1e9:.4f} ns, expected {rises[8] * 1e9:.4f} ns")
    assert settled == pytest.approx(rises[8], abs=2 * RING_STEP)
    assert abs(settled - rises[4]) > 300e-12


def test_settle_time_from_either_side():
    final = 100e-12
    for start in (0.9, 1.1):
        periods = [final * start] * 5 + [final * 1.005] * 3 + [final] * 40
        t, v, rises = ring(periods)
        settled = div.settle_time(t, v, 0.35)
        print(f"ring starting at {start} of its period settled at {settled * 1e9:.4f} ns")
        assert settled == pytest.approx(rises[5], abs=2 * RING_STEP)


def test_settle_time_takes_the_last_period_outside():
    final = 100e-12
    early = [final * 1.05] + [final] * 6 + [final * 0.97] + [final] * 40
    late = [final * 0.97] + [final] * 6 + [final * 1.05] + [final] * 40
    for periods in (early, late):
        t, v, rises = ring(periods)
        assert div.settle_time(t, v, 0.35) == pytest.approx(rises[8], abs=2 * RING_STEP)


def test_settled_ring_counts_from_its_first_edge():
    t, v, rises = ring([110e-12] * 40)
    assert div.settle_time(t, v, 0.35) == pytest.approx(rises[0], abs=2 * RING_STEP)


def test_ring_still_moving_fails():
    periods = list(np.interp(np.arange(150), [0, 40, 150], [109e-12, 157e-12, 112e-12]))
    t, v, _ = ring(periods)
    with pytest.raises(WaveError, match="still moving"):
        div.settle_time(t, v, 0.35)


def test_ring_too_short_to_judge_fails():
    t, v, _ = ring([110e-12] * (div.SETTLE_PERIODS + div.FINAL_PERIODS - 1))
    with pytest.raises(WaveError):
        div.settle_time(t, v, 0.35)
    with pytest.raises(WaveError):
        div.settle_time(t, np.zeros_like(t), 0.35)


def test_counting_starts_after_the_ring_settles():
    final = 110e-12
    ratio = 13
    periods = [final * 1.4] * 6 + [final] * 100
    t, vin, rises = ring(periods)
    outputs = [rises[2] + 30e-12, rises[5] + 30e-12] + list(rises[19::ratio][:6] + 30e-12)
    vout = pulses(t, outputs, 0.4e-9)
    settled = div.settle_time(t, vin, 0.35)
    counts = div.output_counts(t, vin, vout, 0.35, after=settled)
    print(f"settled at {settled * 1e9:.3f} ns, counts {counts}")
    assert settled == pytest.approx(rises[6], abs=2 * RING_STEP)
    assert counts == [ratio] * 4
    assert div.output_counts(t, vin, vout, 0.35) == [14, ratio, ratio, ratio]


def test_fastest_deck_holds_only_n1(tmp_path):
    corner = spice.Corner("ss", 0.665, -40.0, Path("/h/header.spice"), Path("/n/cells.spice"),
                          tmp_path)
    text = div.deck(corner, "fastest", 13, 9e9)
    initial = [line for line in text.splitlines() if line.startswith(".ic")]
    guesses = [line for line in text.splitlines() if line.startswith(".nodeset")]
    print(f"{initial} {guesses}")
    assert initial == [".ic v(n1)=0.6"]
    assert guesses and all(f"v({node})=" in guesses[0] for node in ("vbp", "vbn", "vctl"))
    assert "rshunt=1e9" in text
    assert "rshunt=1e8" in div.deck(corner, "fastest", 13, 9e9, 1)
    assert ".ic v(n1)=0\n" in div.deck(corner, "fastest", 13, 9e9, 3) + "\n"
    assert "{hold}" not in text and "{shunt}" not in text


def test_failed_start_tries_the_next_setting(tmp_path, monkeypatch):
    corner = spice.Corner("ff", 0.735, 125.0, Path("/h/header.spice"), Path("/n/cells.spice"),
                          tmp_path)
    tried = []

    def fake_run(path, folder):
        text = Path(path).read_text()
        tried.append(text.split("rshunt=")[1].split()[0])
        if "rshunt=1e8" not in text:
            raise spice.SpiceError("no first step")
        t, v, _ = ring([80e-12] * 40)
        write_wave(div.wave_path(tmp_path, "fastest", 13), t, v, v)

    monkeypatch.setattr(div.spice, "run", fake_run)
    waves, used = div.run_one(corner, "fastest", 13, 12e9, 2)
    print(f"shunts tried {tried}, kept setting {used}")
    assert tried == ["1e10", "1e9", "1e8"] and used == 1
    assert set(waves) == {"in", "fb"}
    tried.clear()
    monkeypatch.setattr(div.spice, "run", lambda path, folder: (_ for _ in ()).throw(
        spice.SpiceError("no first step")))
    with pytest.raises(spice.SpiceError):
        div.run_one(corner, "fastest", 13, 12e9)


def test_pilot_frequency_known():
    t, v = square(9.5e9, 40 / 9.5e9)
    assert div.pilot_frequency({"in": (t, v)}) == pytest.approx(9.5e9, rel=1e-3)


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "source", 13)


def test_garbled_run_file_fails(tmp_path):
    path = div.wave_path(tmp_path, "fastest", 13)
    path.parent.mkdir(parents=True)
    path.write_text("0 0.1 0 x\n1e-12 0.2\n")
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "fastest", 13)
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-12 0.2 1e-12 0.3 1e-12 0.4\n")
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "fastest", 13)
