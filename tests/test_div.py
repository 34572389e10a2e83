"""Divider ratio counts, high time, edge delay, power and run set-up."""

import math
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


def write_wave(path, t, *signals):
    path.parent.mkdir(parents=True, exist_ok=True)
    columns = []
    for signal in signals:
        columns.extend([t, signal])
    np.savetxt(path, np.column_stack(columns))


def dac_text(cells=3, odd=None):
    """A DAC subcircuit of five binary bits and cells unary cells, cell odd with one more fin."""
    units = " ".join(f"unitb{i}" for i in range(1, cells + 1))
    lines = [f".subckt dac bitb0 bitb1 bitb2 bitb3 bitb4 {units} vbp vctl vdd vss",
             "* base leg",
             "Nbase vctl vbp vdd vdd pmos_rvt l=20n nfin=104 m=8  ; base"]
    for bit in range(5):
        lines += [f"Nsrc{bit} src{bit} vbp vdd vdd pmos_rvt l=20n nfin=1 m={2 ** bit}",
                  f"Nsteer{bit} vctl bitb{bit} src{bit} vdd pmos_rvt l=20n nfin=1"]
    for i in range(1, cells + 1):
        fins = 9 if i == odd else 8
        lines += [f"Ncell{i}_a cell{i} vbp vdd vdd pmos_rvt l=20n nfin={fins}",
                  f"+ m=3",
                  f"Nsteer_cell{i} vctl unitb{i} cell{i} vdd pmos_rvt l=20n nfin=1",
                  f"Cw_cell{i} cell{i} vss {{cwire*cfac}}"]
    return "\n".join(lines + [".ends dac", ""])


def cells(folder, text=None):
    """A netlist file in folder holding a DAC subcircuit."""
    path = Path(folder) / "cells.spice"
    path.write_text(".subckt buf in out vdd vss\n.ends buf\n" + (text or dac_text()))
    return path


def test_folded_dac_merges_the_unary_cells(tmp_path):
    text = div.folded_dac(cells(tmp_path, dac_text(cells=4)))
    print(text)
    lines = text.splitlines()
    assert lines[0] == ".subckt dac_full_code bitb0 bitb1 bitb2 bitb3 bitb4 unitb1 vbp vctl vdd vss"
    assert lines[-1] == ".ends dac_full_code"
    assert "Ncell1_a cell1 vbp vdd vdd pmos_rvt l=20n nfin=8 m=12" in lines
    assert "Nsteer_cell1 vctl unitb1 cell1 vdd pmos_rvt l=20n nfin=1 m=4" in lines
    assert "Cw_cell1 cell1 vss {cwire*cfac} m=4" in lines
    assert "Nsrc3 src3 vbp vdd vdd pmos_rvt l=20n nfin=1 m=8" in lines
    assert "Nsteer3 vctl bitb3 src3 vdd pmos_rvt l=20n nfin=1" in lines
    assert "Nbase vctl vbp vdd vdd pmos_rvt l=20n nfin=104 m=8" in lines
    assert not re.search(r"cell[2-9]|unitb[2-9]|;", text)
    assert len(lines) == 2 + 1 + 10 + 3


def test_folded_dac_refuses_unequal_cells(tmp_path):
    with pytest.raises(WaveError):
        div.folded_dac(cells(tmp_path, dac_text(cells=4, odd=3)))


def test_folded_dac_needs_the_subcircuit(tmp_path):
    with pytest.raises(WaveError):
        div.folded_dac(cells(tmp_path, dac_text().replace("dac", "idac")))
    with pytest.raises(WaveError):
        div.folded_dac(cells(tmp_path, dac_text().replace(".ends dac", "")))
    with pytest.raises(WaveError):
        div.folded_dac(cells(tmp_path, dac_text(cells=1)))
    with pytest.raises(OSError):
        div.folded_dac(tmp_path / "none.spice")


def test_ring_deck_drives_every_port_of_the_folded_dac(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, Path("/h/header.spice"), cells(tmp_path), tmp_path)
    text = div.deck(corner, "pilot", div.pilot_segments())
    ports = [line for line in text.splitlines() if line.startswith(".subckt dac_full_code")]
    instance = [line for line in text.splitlines() if line.startswith("Xdac ")]
    assert len(ports) == 1 and len(instance) == 1
    assert instance[0].split()[-1] == "dac_full_code"
    assert len(instance[0].split()) - 2 == len(ports[0].split()) - 2
    assert ".options klu " in text
    assert ".options klu" not in div.deck(corner, "source", div.source_segments())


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


def test_missing_run_file_fails(tmp_path):
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "source")


def test_garbled_run_file_fails(tmp_path):
    path = div.wave_path(tmp_path, "fastest")
    path.parent.mkdir(parents=True)
    path.write_text("0 0.1 0 x\n1e-12 0.2\n")
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "fastest")
    path.write_text("0 0.1 0 0.2 0 0.3\n1e-12 0.2 1e-12 0.3 1e-12 0.4\n")
    with pytest.raises(WaveError):
        div.read_run(tmp_path, "fastest")


def test_source_segments_known():
    segments = div.source_segments()
    assert len(segments) == 24
    first, locked, second = segments[:3]
    print(f"first segments {first} {locked} {second}")
    assert (first.ratio, first.rate, first.start) == (13, "fast", 0.0)
    assert first.count == 13 + 3 + 13 + 4 * 13 + 3
    assert first.after == pytest.approx(16 / INPUT_HZ)
    assert (locked.ratio, locked.rate) == (13, "locked")
    assert locked.period == pytest.approx(1 / (13 * 312.5e6))
    assert locked.start == pytest.approx(84 / INPUT_HZ)
    assert locked.count == 3 + 13 + 9 + 1
    assert locked.after == pytest.approx(locked.start + 3 * locked.period)
    assert (second.ratio, second.rate) == (14, "fast")
    assert second.start == pytest.approx(locked.stop)
    assert second.count == 3 + 15 + 4 * 14 + 3
    assert second.after - second.start == pytest.approx(3 / INPUT_HZ)
    last = segments[-1]
    assert (last.ratio, last.rate) == (24, "locked")
    assert last.count == 3 + 2 * 24 + math.ceil(2.2e-9 * 24 * 312.5e6) + 1
    assert [segment.ratio for segment in segments[::2]] == list(range(13, 25))
    assert all(later.start == pytest.approx(earlier.stop)
               for earlier, later in zip(segments, segments[1:]))


def test_switch_wait_covers_the_mixed_period():
    assert div.switch_wait(0, 13, 0) == 16 + 13
    assert div.switch_wait(1, 14, 13) == 3 + 15
    assert div.switch_wait(1, 13, 14) == 3 + 15
    assert div.switch_wait(5, 18, 17) == 3 + 19
    assert div.switch_wait(11, 24, 23) == 3 + 31
    assert div.switch_wait(3, 16, 15) == 3 + 31
    assert div.switch_wait(3, 15, 16) == 3 + 31
    assert div.switch_wait(4, 17, 16) == 3 + 17
    assert div.switch_guard(0, 13) == 16 and div.switch_guard(4, 17) == 3


def test_fastest_segments_are_sized_from_the_ring():
    segments = div.fastest_segments(10e9)
    period = 1.01 / 10e9
    first, second = segments[:2]
    print(f"first ring segments {first} {second}, stop {segments[-1].stop * 1e9:.2f} ns")
    assert len(segments) == 12 and {segment.rate for segment in segments} == {"ring"}
    assert first.period == pytest.approx(period)
    assert first.guard == pytest.approx((5 + 10 + 16) * period)
    assert first.count == 5 + 10 + 16 + 13 + 4 * 13 + 3
    assert second.start == pytest.approx(first.stop)
    assert second.count == 3 + 15 + 4 * 14 + 3
    assert second.guard == pytest.approx(3 * period)
    assert div.fastest_segments(5e9)[-1].stop > 1.9 * segments[-1].stop


def test_pilot_holds_enough_ring_periods_to_judge_settling():
    pilot = div.pilot_segments()
    assert len(pilot) == 1
    assert pilot[0].stop * div.PILOT_FLOOR_HZ >= 0.5e-9 * div.PILOT_FLOOR_HZ + 30
    assert pilot[0].stop < 5e-9


def test_segments_reject_a_guard_past_their_end():
    with pytest.raises(WaveError):
        div.chain([(13, "fast", 1e-10, 10, 10)])
    with pytest.raises(WaveError):
        div.chain([(13, "fast", 1e-10, 0, 0)])


def pwl_levels(text, name):
    """(time, level) pairs of one PWL source in a deck fragment."""
    body = text.split(f"{name} ", 1)[1].split("pwl(", 1)[1].split(")", 1)[0]
    pairs = re.findall(r"(\S+) (0|\{vdd\})", body.replace("\n+", " "))
    return [(float(time), level) for time, level in pairs]


def test_ratio_bits_hold_the_complement_of_each_segment():
    segments = div.chain([(13, "fast", 1e-10, 10, 2), (13, "locked", 2e-10, 5, 2),
                          (24, "fast", 1e-10, 10, 2)])
    text = div.ratio_bits(segments)
    print(text)
    switch = segments[2].start
    for bit in range(5):
        points = pwl_levels(text, f"Vrb{bit}")
        first = "0" if (13 >> bit) & 1 else "{vdd}"
        last = "0" if (24 >> bit) & 1 else "{vdd}"
        assert points[0] == (0.0, first)
        assert points[-2] == (pytest.approx(switch), first)
        assert points[-1] == (pytest.approx(switch + div.EDGE_S), last)
        assert len(points) == 3
    assert div.ratio_bits(segments[:2]).count("pwl(0.000000e+00") == 5
    with pytest.raises(WaveError):
        div.ratio_bits(div.chain([(32, "fast", 1e-10, 10, 2)]))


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


def test_decks_include_the_netlist_and_have_no_switch(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, Path("/h/header.spice"), cells(tmp_path), tmp_path)
    source = div.source_segments()
    fastest = div.fastest_segments(10e9)
    for name, segments in (("source", source), ("fastest", fastest), ("pilot", div.pilot_segments())):
        text = div.deck(corner, name, segments)
        assert text.startswith(f"* divider {name} run")
        assert f".include {tmp_path / 'cells.spice'}" in text
        assert ".include /h/header.spice" in text
        assert text.rstrip().endswith(".end")
        assert f"echo {spice.DONE}" in text
        assert not re.search(r"^S\w+ ", text, re.MULTILINE)
        assert f"wrdata {name}.txt" in text
        assert f"tran 2.4p {segments[-1].stop:.6e} " in text
    text = div.deck(corner, "source", source)
    assert re.search(r"^tran 2\.4p \S+ 0 6p uic$", text, re.MULTILINE)
    assert "Xvco" not in text and text.count("Vclk ") == 1
    text = div.deck(corner, "fastest", fastest)
    assert re.search(r"^tran 2\.4p \S+ 0 2\.4p$", text, re.MULTILINE)
    assert "Xvco" in text and "Vclk " not in text
    with pytest.raises(WaveError):
        div.deck(corner, "locked", source)


def test_fastest_deck_holds_only_n1(tmp_path):
    corner = spice.Corner("ss", 0.665, -40.0, Path("/h/header.spice"), cells(tmp_path),
                          tmp_path)
    segments = div.fastest_segments(9e9)
    text = div.deck(corner, "fastest", segments)
    initial = [line for line in text.splitlines() if line.startswith(".ic")]
    guesses = [line for line in text.splitlines() if line.startswith(".nodeset")]
    print(f"{initial} {guesses}")
    assert initial == [".ic v(n1)=0.6"]
    assert guesses and all(f"v({node})=" in guesses[0] for node in ("vbp", "vctl"))
    assert "rshunt=1e9" in text
    assert "rshunt=1e8" in div.deck(corner, "fastest", segments, 1)
    assert ".ic v(n1)=0\n" in div.deck(corner, "fastest", segments, 3) + "\n"
    assert "{hold}" not in text and "{shunt}" not in text


def test_failed_start_tries_the_next_setting(tmp_path, monkeypatch):
    corner = spice.Corner("ff", 0.735, 125.0, Path("/h/header.spice"), cells(tmp_path),
                          tmp_path)
    tried = []

    def fake_run(path, folder):
        text = Path(path).read_text()
        tried.append(text.split("rshunt=")[1].split()[0])
        if "rshunt=1e8" not in text:
            raise spice.SpiceError("no first step")
        t, v, _ = ring([80e-12] * 40)
        write_wave(div.wave_path(tmp_path, "pilot"), t, v, v)

    monkeypatch.setattr(div.spice, "run", fake_run)
    waves, used = div.run_one(corner, "pilot", div.pilot_segments(), 2)
    print(f"shunts tried {tried}, kept setting {used}")
    assert tried == ["1e10", "1e9", "1e8"] and used == 1
    assert set(waves) == {"in", "fb"}
    monkeypatch.setattr(div.spice, "run", lambda path, folder: (_ for _ in ()).throw(
        spice.SpiceError("no first step")))
    with pytest.raises(spice.SpiceError):
        div.run_one(corner, "pilot", div.pilot_segments())


def test_source_run_has_no_start_retries(tmp_path, monkeypatch):
    corner = spice.Corner("tt", 0.7, 25.0, Path("/h/header.spice"), cells(tmp_path),
                          tmp_path)
    tried = []

    def failing(path, folder):
        tried.append(path)
        raise spice.SpiceError("timestep too small")

    monkeypatch.setattr(div.spice, "run", failing)
    with pytest.raises(spice.SpiceError):
        div.run_one(corner, "source", div.source_segments())
    assert len(tried) == 1


def test_pilot_frequency_known():
    t, v, _ = ring([1 / 9.5e9 * 1.2] * 5 + [1 / 9.5e9] * 40)
    assert div.pilot_frequency({"in": (t, v)}) == pytest.approx(9.5e9, rel=1e-3)


def test_pilot_that_never_settles_fails():
    periods = list(np.interp(np.arange(60), [0, 60], [157e-12, 100e-12]))
    t, v, _ = ring(periods)
    with pytest.raises(WaveError):
        div.pilot_frequency({"in": (t, v)})


# Synthetic stepped runs
# The divider model below counts input rising edges and raises its output on the edge that
# completes the ratio in force at that edge, delay seconds later. The output period in progress
# at a ratio switch holds three edges more, as a mixed period of the real chain may.

def input_edges(segments):
    """Rising edges of a clock stepped through segments, with the segment of each."""
    edges, owners = [], []
    for index, segment in enumerate(segments):
        edges.extend(segment.start + segment.period * np.arange(segment.count))
        owners.extend([index] * segment.count)
    return np.array(edges), owners


def stepped_record(segments, edges, owners, highs, wrong=None, delay=100e-12, first_output=3):
    """Input, output and chain taps of a divider stepped through segments.

    highs maps a segment index to the output's high time there, other segments use 0.4 of the
    output period. wrong names a segment whose first counted period holds one input edge too
    many.
    """
    stop = segments[-1].stop
    t = np.arange(0.0, stop, STEP)
    vin = np.zeros_like(t)
    for edge, width in zip(edges, np.diff(np.append(edges, stop))):
        vin[int(round(edge / STEP)):int(round((edge + width / 2) / STEP))] = 0.7

    rises, since, extra, last = [], -first_output, None, None
    for edge, owner in zip(edges, owners):
        since += 1
        segment = segments[owner]
        if last is not None and segment.ratio != segments[last].ratio:
            since -= 3
        last = owner
        if owner == wrong and extra is None and edge > segment.after + segment.ratio * segment.period:
            extra = edge
            since -= 1
        if since >= segment.ratio:
            rises.append((edge, owner))
            since = 0
    fb = np.zeros_like(t)
    taps = [np.zeros_like(t) for _ in range(3)]
    for edge, owner in rises:
        segment = segments[owner]
        high = highs.get(owner, 0.4 * segment.ratio * np.median(np.diff(edges[-50:])))
        fb[(t >= edge + delay) & (t < edge + delay + high)] = 0.7
        for tap, lag in zip(taps, (10e-12, 40e-12, 70e-12)):
            tap[(t >= edge + lag) & (t < edge + lag + high)] = 0.7
    return t, vin, fb, taps


def source_waves(segments, highs, wrong=None, first_output=3):
    edges, owners = input_edges(segments)
    t, vin, fb, taps = stepped_record(segments, edges, owners, highs, wrong,
                                      first_output=first_output)
    waves = {"in": (t, vin), "fb": (t, fb)}
    for name, tap in zip(("out0", "out1", "out2"), taps):
        waves[name] = (t, tap)
    owner = np.searchsorted([segment.start for segment in segments], t, side="right") - 1
    waves["idiv"] = (t, -1e-3 * (1 + owner))
    waves["ibuf"] = (t, -0.5e-3 * np.ones_like(t))
    return waves


def fastest_waves(segments, wrong=None, ring_hz=1e10, first_output=3):
    """A ring at ring_hz through segments sized for it, each a little longer than its count."""
    edges = np.arange(20e-12, segments[-1].stop - 1 / ring_hz, 1 / ring_hz)
    starts = [segment.start for segment in segments]
    owners = list(np.searchsorted(starts, edges, side="right") - 1)
    t, vin, fb, _ = stepped_record(segments, edges, owners, {}, wrong, first_output=first_output)
    return {"in": (t, vin), "fb": (t, fb)}


@pytest.fixture
def two_ratios(monkeypatch):
    monkeypatch.setattr(div, "RATIOS", range(13, 15))
    monkeypatch.setattr(div, "POWER_RATIO", 14)
    return div.source_segments(range(13, 15)), div.fastest_segments(1e10, range(13, 15))


def test_stepped_runs_known(two_ratios):
    source, fastest = two_ratios
    highs = {1: 1.6e-9, 3: 1.3e-9}
    results = {"source": (source, source_waves(source, highs)),
               "fastest": (fastest, fastest_waves(fastest))}
    found = div.figures(results, 0.7)
    print(found)
    assert found["ratios"] == 2
    assert found["wrong_ratios"] == 0 and found["wrong_at_fastest"] == 0
    assert found["fin_ghz"] == pytest.approx(8.25, rel=1e-3)
    assert found["ring_ghz"] == pytest.approx(10.0, rel=1e-3)
    assert found["fb_high_min_ns"] == pytest.approx(1.3, abs=3e-3)
    assert found["fb_high_max_ns"] == pytest.approx(1.6, abs=3e-3)
    assert found["fb_delay_min_ps"] == pytest.approx(100, abs=3)
    assert found["fb_delay_max_ps"] == pytest.approx(100, abs=3)
    assert found["divider_mw"] == pytest.approx(0.7 * 4, rel=1e-2)
    assert found["buffer_mw"] == pytest.approx(0.35, rel=1e-2)


def test_stepped_high_time_extremes_in_either_order(two_ratios):
    source, fastest = two_ratios
    ring_waves = fastest_waves(fastest)
    for highs in ({1: 1.9e-9, 3: 1.25e-9}, {1: 1.25e-9, 3: 1.9e-9}):
        results = {"source": (source, source_waves(source, highs)),
                   "fastest": (fastest, ring_waves)}
        found = div.figures(results, 0.7)
        print(f"highs {highs}: {found['fb_high_min_ns']:.3f} to {found['fb_high_max_ns']:.3f} ns")
        assert found["fb_high_min_ns"] == pytest.approx(1.25, abs=3e-3)
        assert found["fb_high_max_ns"] == pytest.approx(1.9, abs=3e-3)


def test_a_wrong_count_in_one_segment_gives_one_wrong_ratio(two_ratios):
    source, fastest = two_ratios
    highs = {1: 1.6e-9, 3: 1.3e-9}
    for wrong in (0, 2):
        results = {"source": (source, source_waves(source, highs, wrong)),
                   "fastest": (fastest, fastest_waves(fastest))}
        found = div.figures(results, 0.7)
        assert found["wrong_ratios"] == 1 and found["wrong_at_fastest"] == 0
        counts, right, _, _ = div.count_segment(results["source"][1], source[wrong])
        print(f"wrong segment {wrong}: counts {counts}")
        assert not right and source[wrong].ratio + 1 in counts
        other = source[2 - wrong]
        assert div.count_segment(results["source"][1], other)[1]
    for wrong in (0, 1):
        results = {"source": (source, source_waves(source, highs)),
                   "fastest": (fastest, fastest_waves(fastest, wrong))}
        found = div.figures(results, 0.7)
        print(f"wrong ring segment {wrong}: {found['wrong_at_fastest']}")
        assert found["wrong_at_fastest"] == 1 and found["wrong_ratios"] == 0


def test_counting_skips_the_mixed_period_after_a_switch(two_ratios):
    source, _ = two_ratios
    waves = source_waves(source, {1: 1.6e-9, 3: 1.3e-9})
    counts, right, hz, around = div.count_segment(waves, source[2])
    print(f"ratio 14: counts {counts}, periods from the switch {around}")
    assert right and counts == [14] * 4
    assert around[0] != 14 and around[1:5] == [14] * 4
    assert hz == pytest.approx(INPUT_HZ, rel=1e-3)


def test_a_short_segment_counts_as_wrong(two_ratios):
    source, _ = two_ratios
    waves = source_waves(source, {1: 1.6e-9, 3: 1.3e-9})
    short = div.Segment(14, "fast", source[2].start, source[2].period, 40, source[2].guard)
    counts, right, _, _ = div.count_segment(waves, short)
    assert counts == [] and not right


def test_a_record_that_ends_early_fails(two_ratios):
    source, fastest = two_ratios
    waves = div.until(source_waves(source, {1: 1.6e-9, 3: 1.3e-9}), source[2].start + 1e-9)
    with pytest.raises(WaveError):
        div.count_segment(waves, source[2])
    with pytest.raises(WaveError):
        div.locked_segment(waves, 0.7, source[3])
    results = {"source": (source, waves), "fastest": (fastest, fastest_waves(fastest))}
    with pytest.raises(WaveError):
        div.figures(results, 0.7)


def test_locked_power_needs_two_edges_in_its_segment(two_ratios):
    source, _ = two_ratios
    waves = source_waves(source, {1: 1.6e-9, 3: 1.3e-9})
    divider_w, buffer_w = div.locked_power(waves, 0.7, source[3])
    assert divider_w == pytest.approx(4 * 0.7e-3, rel=1e-2)
    assert buffer_w == pytest.approx(0.35e-3, rel=1e-2)
    flat = dict(waves, fb=(waves["fb"][0], np.zeros_like(waves["fb"][1])))
    with pytest.raises(WaveError):
        div.locked_power(flat, 0.7, source[3])


def test_first_segment_holds_four_periods_at_its_latest_phase(two_ratios):
    source, fastest = two_ratios
    guard = round(source[0].guard / source[0].period)
    waves = source_waves(source, {1: 1.6e-9, 3: 1.3e-9}, first_output=guard - 13)
    counts, right, _, around = div.count_segment(waves, source[0])
    print(f"source ratio 13 with its first edge just inside the guard: {counts}, {around}")
    assert right and counts == [13] * 4
    ring_hz = 1e10
    guard = math.floor(fastest[0].guard * ring_hz)
    waves = fastest_waves(fastest, ring_hz=ring_hz, first_output=guard - 13)
    counts, right, _, _ = div.count_segment(waves, fastest[0])
    print(f"ring ratio 13 with its first edge just inside the guard: {counts}")
    assert right and counts == [13] * 4
