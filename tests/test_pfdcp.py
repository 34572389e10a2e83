"""Detector and pump charge figures."""

import math
import re

import numpy as np
import pytest

from weft import pfdcp, spice
from weft.wave import WaveError

K_C_PER_S = 11e-6
SWEEP_S = np.array([-1.5e-9, -1e-9, -0.5e-9, -0.1e-9, -25e-12, -10e-12, -5e-12, -2e-12, -1e-12, 0.0,
                    1e-12, 2e-12, 5e-12, 10e-12, 25e-12, 0.1e-9, 0.5e-9, 1e-9, 1.5e-9])
OFF_CHARGE_C = {1e-9: 0.2e-15, -1e-9: -0.5e-15}
LOAD = (24.28e-6, 0.4096, 12.15e-6, 61e-15)


def write_rows(path, rows, end_s=None):
    """A charge file with each row's window at 10 ns plus its index periods."""
    lines = ["* dt_s fb_high_s pump_on charge_c start_s stop_s end_s"]
    stops = [10e-9 + k * pfdcp.PERIOD_S for k in range(len(rows))]
    end = end_s if end_s is not None else stops[-1]
    lines += [f"{dt:.6e} {high:.6e} {on:d} {charge:.6e} {stop - pfdcp.WINDOW_S:.9e} {stop:.9e} {end:.9e}"
              for (dt, high, on, charge), stop in zip(rows, stops)]
    path.write_text("\n".join(lines) + "\n")


def off_rows(charges=OFF_CHARGE_C):
    return [(dt, 1.6e-9, 0, charge) for dt, charge in charges.items()]


def linear_rows(slope=K_C_PER_S):
    return [(dt, 1.6e-9, 1, slope * dt) for dt in SWEEP_S] + off_rows()


def test_linear_charge_has_no_error():
    print("linear charge")
    result = pfdcp.figures(np.array(linear_rows()))
    assert result["gain_err_pct"] == pytest.approx(0, abs=1e-9)
    assert result["reversals"] == 0
    assert result["points"] == SWEEP_S.size
    assert result["k_fc_per_ps"] == pytest.approx(0.011, rel=1e-9)
    assert result["slope_small_ratio"] == pytest.approx(1, rel=1e-9)


def test_slope_twice_off_on_one_side_is_caught():
    print("one side at twice the gain")
    dt = SWEEP_S
    charge = np.where(dt > 0, 2 * K_C_PER_S * dt, K_C_PER_S * dt)
    slope = pfdcp.gain_slope(dt, charge)
    assert 1.3 * K_C_PER_S < slope < 1.7 * K_C_PER_S
    assert pfdcp.gain_error(dt, charge, slope) > 0.2


def test_swapped_sign_is_caught():
    print("charge of the wrong sign")
    dt = SWEEP_S
    with pytest.raises(WaveError):
        pfdcp.gain_error(dt, -K_C_PER_S * dt, pfdcp.gain_slope(dt, -K_C_PER_S * dt))
    assert pfdcp.reversals(dt, -K_C_PER_S * dt) == dt.size - 1


def test_small_slope_sees_a_soft_centre():
    print("half gain near zero")
    dt = SWEEP_S
    charge = np.where(np.abs(dt) <= 10e-12, 0.5 * K_C_PER_S * dt, K_C_PER_S * dt)
    on = np.column_stack([dt, np.full(dt.size, 1.6e-9), np.ones(dt.size), charge])
    result = pfdcp.figures(np.vstack([on, off_rows()]))
    assert result["slope_small_ratio"] == pytest.approx(0.5, rel=0.02)


def test_non_monotonic_point_counts_as_reversal():
    print("one point out of order")
    charge = K_C_PER_S * SWEEP_S
    charge[SWEEP_S.size // 2 + 2] = charge[SWEEP_S.size // 2 + 1] - 1e-18
    assert pfdcp.reversals(SWEEP_S, charge) == 1
    flat = K_C_PER_S * SWEEP_S
    flat[3] = flat[2]
    assert pfdcp.reversals(SWEEP_S, flat) == 1


def test_reversals_ignore_file_order():
    print("sweep read in reverse")
    assert pfdcp.reversals(SWEEP_S[::-1], K_C_PER_S * SWEEP_S[::-1]) == 0


@pytest.mark.parametrize("bad_index", [4, -5])
def test_worst_error_found_in_both_orders(bad_index):
    print(f"worst point at index {bad_index}")
    charge = K_C_PER_S * SWEEP_S
    charge[bad_index] *= 1.3
    slope = pfdcp.gain_slope(SWEEP_S, charge)
    error = pfdcp.gain_error(SWEEP_S, charge, slope)
    assert error == pytest.approx(abs(charge[bad_index] / (slope * SWEEP_S[bad_index]) - 1))
    assert error > 0.25


def test_other_high_times_enter_the_gain_error():
    print("short high time loses charge at the end")
    rows = linear_rows() + [(1.5e-9, 1.2e-9, 1, 0.5 * K_C_PER_S * 1.5e-9)]
    result = pfdcp.figures(np.array(rows))
    assert result["gain_err_pct"] == pytest.approx(50, rel=1e-6)
    assert result["points"] == SWEEP_S.size


def test_file_round_trip(tmp_path):
    print("charge file read back")
    path = tmp_path / "pfdcp_charge.txt"
    write_rows(path, linear_rows())
    rows = pfdcp.read_charge(path)
    assert rows.shape == (SWEEP_S.size + 2, 4)
    assert pfdcp.figures(rows)["gain_err_pct"] == pytest.approx(0, abs=1e-3)


def test_missing_file_raises(tmp_path):
    print("missing file")
    with pytest.raises(WaveError):
        pfdcp.read_charge(tmp_path / "absent.txt")


@pytest.mark.parametrize("line", ["1e-12 1.6e-9 1 charge: no such vector 7.5e-9 1e-8 1e-8",
                                  "1e-12 1.6e-9 1 nan 7.5e-9 1e-8 1e-8",
                                  "1e-12 1.6e-9 1 2e-17 7.5e-9 1e-8",
                                  "1e-12 1.6e-9 2 2e-17 7.5e-9 1e-8 1e-8",
                                  "1e-12 1.6e-9 off 2e-17 7.5e-9 1e-8 1e-8",
                                  "1e-12 1.6e-9 1 2e-17 7e-9 1e-8 1e-8"])
def test_garbled_line_raises(tmp_path, line):
    print(f"garbled line {line!r}")
    path = tmp_path / "pfdcp_charge.txt"
    write_rows(path, linear_rows())
    path.write_text(path.read_text() + line + "\n")
    with pytest.raises(WaveError):
        pfdcp.read_charge(path)


def test_short_run_raises(tmp_path):
    print("transient cut short")
    path = tmp_path / "pfdcp_charge.txt"
    write_rows(path, linear_rows(), end_s=11e-9)
    with pytest.raises(WaveError):
        pfdcp.read_charge(path)


def test_empty_file_and_missing_zero_raise(tmp_path):
    print("empty file and sweep without zero")
    path = tmp_path / "pfdcp_charge.txt"
    path.write_text("* dt_s fb_high_s pump_on charge_c start_s stop_s end_s\n")
    with pytest.raises(WaveError):
        pfdcp.read_charge(path)
    rows = [row for row in linear_rows() if row[0] != 0]
    with pytest.raises(WaveError):
        pfdcp.figures(np.array(rows))


def fake_corner(tmp_path):
    return spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def deck_cycles(text):
    """(index, start, stop) of every charge window in a run deck."""
    return [(int(k), float(start), float(stop)) for k, start, stop in
            re.findall(r"^meas tran charge_(\d+) integ i\(vcharge\) from=(\S+) to=(\S+)$", text, re.M)]


def linear_log(deck, zero_charge_c=0.0, edges=(1.0e-9, 1.03e-9, 1.005e-9, 1.031e-9)):
    """Stand-in for ngspice: each window's charge from the phase error of its cycle."""
    text = deck.read_text()
    if text.startswith("* DAC and bias equivalent"):
        values = zip(("dac_a", "vctl_v", "dac_s", "dac_f"), LOAD)
        return "\n".join([f"{key} = {value:.6e}" for key, value in values] + ["weft_run_complete"]) + "\n"
    name = re.search(r"run (\w+) of", text).group(1)
    plan = dict(pfdcp.runs(pfdcp.sweep_points()))[name]
    lines = []
    for k, start, stop in deck_cycles(text):
        cycle = plan[k]
        if cycle.pump_on:
            charge = K_C_PER_S * cycle.dt + (zero_charge_c if cycle.dt == 0 else 0.0)
        else:
            charge = OFF_CHARGE_C[round(cycle.dt, 12)]
        lines.append(f"charge_{k} = {charge:.6e}")
    if "meas tran up_rise" in text:
        lines += [f"{key} = {value:.6e}" for key, value in
                  zip(("up_rise", "up_fall", "dn_rise", "dn_fall"), edges)]
    end = float(re.search(r"^tran \S+ (\S+) ", text, re.M).group(1))
    return "\n".join(lines + [f"end_time = {end:.6e}", "weft_run_complete"]) + "\n"


def test_sweep_points_cover_the_method():
    print("sweep points")
    points = pfdcp.sweep_points()
    nominal = np.array([dt for dt, high, on in points if on and high == pfdcp.NOMINAL_HIGH_S])
    assert nominal.size >= 21
    assert np.unique(nominal).size == nominal.size
    assert nominal.size == 31
    for ps in (0, 1, 2, 5, 10, 25, 40, 60, 100, 150, 250, 350, 500, 1500):
        assert np.any(np.isclose(nominal, ps * 1e-12, atol=1e-16))
        assert np.any(np.isclose(nominal, -ps * 1e-12, atol=1e-16))
    small = np.sort(nominal[np.abs(nominal) <= 10.001e-12])
    assert np.max(np.diff(small)) <= 3.001e-12

    # Keep each linearity point within 1.8 times its inner neighbour up to 500 ps
    large = np.sort(nominal[(nominal >= 24.999e-12) & (nominal <= 500.001e-12)])
    assert np.max(large[1:] / large[:-1]) <= 1.8


def test_runs_hold_every_point_once():
    print("runs against the sweep points")
    plan = pfdcp.runs(pfdcp.sweep_points())
    measured = sorted((c.dt, c.high, c.pump_on) for _, cycles in plan for c in cycles if c.measured)
    assert measured == sorted(pfdcp.sweep_points())
    near = dict(plan)["near"]
    assert all(abs(c.dt) <= 25e-12 for c in near)
    assert [c.dt for c in near if c.measured] == sorted(c.dt for c in near if c.measured)
    assert not near[0].measured


def test_near_only_runs_the_points_within_25_ps():
    print("near points alone")
    plan = pfdcp.runs(pfdcp.sweep_points(), near_only=True)
    assert [name for name, _ in plan] == ["near"]
    dt = sorted(c.dt for c in plan[0][1] if c.measured)
    assert dt[0] == pytest.approx(-25e-12) and dt[-1] == pytest.approx(25e-12)
    assert 0.0 in dt


def test_pump_off_cycles_come_last():
    print("pump-off cycles after the pump-on cycles")
    far = dict(pfdcp.runs(pfdcp.sweep_points()))["far"]
    states = [c.pump_on for c in far]
    first_off = states.index(0)
    assert all(states[:first_off]) and not any(states[first_off:])
    assert not far[first_off].measured


def test_far_points_go_in_pairs_known_answer():
    print("order of the far run")
    far = dict(pfdcp.runs(pfdcp.sweep_points()))["far"]
    on = [(round(c.dt * 1e12), round(c.high * 1e12), c.measured) for c in far if c.pump_on]
    pairs = []
    for ps in (40, 60, 100, 150, 250, 350, 500):
        pairs += [(-ps, 1600, True), (ps, 1600, True)]
    assert on == ([(0, 1600, False)] + pairs + [(0, 1600, False), (-1500, 1600, True),
                  (1500, 1600, True), (0, 1600, False), (-1500, 1200, True)])


def test_far_points_start_from_a_returned_charge():
    print("history of each far point")
    far = dict(pfdcp.runs(pfdcp.sweep_points()))["far"]
    for k, cycle in enumerate(far):
        if not (cycle.measured and cycle.pump_on):
            continue
        before = [c.dt for c in far[:k] if c.pump_on]
        if cycle.dt > 0:
            assert far[k - 1].dt == pytest.approx(-cycle.dt, abs=1e-18)
            assert sum(before[:-1]) == pytest.approx(0, abs=1e-18)
        else:
            assert sum(before) == pytest.approx(0, abs=1e-18)
            assert all(abs(dt) <= abs(cycle.dt) * (1 + 1e-9) for dt in before)


def test_far_order_puts_in_a_rest_cycle_where_the_clocks_meet():
    print("rest cycle between pairs too close for the divided clock")
    points = [(-0.5e-9, pfdcp.NOMINAL_HIGH_S, 1), (0.5e-9, pfdcp.NOMINAL_HIGH_S, 1),
              (-1.5e-9, pfdcp.NOMINAL_HIGH_S, 1), (1.5e-9, pfdcp.NOMINAL_HIGH_S, 1),
              (0.0, pfdcp.NOMINAL_HIGH_S, 1)]
    far = dict(pfdcp.runs(points))["far"]
    assert [(round(c.dt * 1e12), c.measured) for c in far] == [
        (0, False), (-500, True), (500, True), (0, False), (-1500, True), (1500, True)]
    assert not pfdcp.fits([pfdcp.Cycle(0.0, measured=False), pfdcp.Cycle(0.5e-9),
                           pfdcp.Cycle(-1.5e-9)])


def test_bench_holds_the_ring_still():
    print("ring nodes held in the bench template")
    deck = pfdcp.TEMPLATE.read_text()
    nodes = re.search(r"^Xring vctl (\S+) (\S+) (\S+) vdd_aux 0 ring$", deck, re.M).groups()
    for node in nodes:
        held = re.search(rf"^C\S+ {node} 0 (\S+)$", deck, re.M)
        assert held and spice_value(held.group(1)) >= 1e-6


def spice_value(text):
    scale = {"u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(text[:-1]) * scale[text[-1]] if text[-1] in scale else float(text)


@pytest.mark.parametrize("name", ["near", "far"])
def test_schedule_known_answer(name):
    print(f"windows of run {name}")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))[name]
    rows = pfdcp.schedule(cycles)
    for k, (cycle, row) in enumerate(zip(cycles, rows)):
        assert row["ref"] == pytest.approx(0.7e-9 + k * 3.2e-9, abs=1e-18)
        assert row["fb"] == pytest.approx(row["ref"] + cycle.dt, abs=1e-18)
        assert row["stop"] == pytest.approx(row["ref"] + max(cycle.dt, 0) + 0.2e-9, abs=1e-18)
        assert row["stop"] - row["start"] == pytest.approx(2.5e-9, abs=1e-18)


def test_schedule_rejects_crowded_cycles():
    print("cycles too close for their windows")
    with pytest.raises(WaveError):
        pfdcp.schedule([pfdcp.Cycle(0.0, measured=False), pfdcp.Cycle(1.5e-9), pfdcp.Cycle(-1.5e-9)])
    with pytest.raises(WaveError):
        pfdcp.schedule([pfdcp.Cycle(0.0, measured=False), pfdcp.Cycle(2.4e-9)])
    with pytest.raises(WaveError):
        pfdcp.schedule([pfdcp.Cycle(-0.5e-9)])
    with pytest.raises(WaveError):
        pfdcp.schedule([pfdcp.Cycle(0.0, pump_on=2)])
    with pytest.raises(WaveError):
        pfdcp.schedule([])


def test_run_deck_sets_the_clocks_and_windows():
    print("deck of the far run")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["far"]
    deck = pfdcp.run_deck(pfdcp.TEMPLATE.read_text(), "/h.spice", "/n.spice", "far", cycles, 0.7, LOAD)
    lines = deck.splitlines()
    assert lines[0].startswith("*")
    assert lines[1:3] == [".include /h.spice", ".include /n.spice"]
    rows = pfdcp.schedule(cycles)
    windows = deck_cycles(deck)
    assert [k for k, _, _ in windows] == [k for k, c in enumerate(cycles) if c.measured]
    for k, start, stop in windows:
        assert start == pytest.approx(rows[k]["start"], rel=1e-6)
        assert stop == pytest.approx(rows[k]["stop"], rel=1e-6)
    assert re.search(rf"^tran 2p {rows[-1]['stop']:.6e} 0 {pfdcp.MAX_STEP}$", deck, re.M)
    step = float(re.search(r"^Vcp_enb cp_enb 0 pwl\(0 0 (\S+) 0 ", deck, re.M).group(1))
    first_off = [c.pump_on for c in cycles].index(0)
    assert rows[first_off - 1]["stop"] < step < rows[first_off]["early"]
    assert "meas tran up_rise" not in deck
    assert spice.DONE in deck


def pwl_points(deck, name):
    """(time, value) pairs of a PWL source, {vdd} read as 1."""
    found = re.search(rf"^{name} \S+ 0 pwl\((.*?)\)", deck, re.M | re.S).group(1)
    values = found.replace("\n+", " ").replace("{vdd}", "1").split()
    return [(float(values[i]), float(values[i + 1])) for i in range(0, len(values), 2)]


def clock_rises(points):
    """Times where a source's complement falls, so the clock itself rises."""
    return [t for (t, v), (_, before) in zip(points[1:], points) if v == 0 and before == 1]


def test_run_deck_clock_edges_known_answer():
    print("clock edges of the near run")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    deck = pfdcp.run_deck(pfdcp.TEMPLATE.read_text(), "/h", "/n", "near", cycles, 0.7, LOAD, edges_at=9)
    lines = deck.splitlines()
    saved = lines.index("save i(vcharge) v(up) v(dn)")
    assert lines[saved + 1].startswith("tran ")
    assert all(f"v({signal})=" in deck for signal in ("up", "dn"))
    ref = clock_rises(pwl_points(deck, "Vref_src"))
    fb = clock_rises(pwl_points(deck, "Vfb_src"))
    assert len(ref) == len(fb) == len(cycles) + 1
    assert ref[0] == pytest.approx(0.32e-9) and fb[0] == pytest.approx(0.32e-9)
    for k, cycle in enumerate(cycles, start=1):
        assert ref[k] == pytest.approx(0.72e-9 + (k - 1) * 3.2e-9, abs=1e-15)
        assert fb[k] - ref[k] == pytest.approx(cycle.dt, abs=1e-15)
    assert re.search(r"^meas tran dn_fall when v\(dn\)=0\.3500 fall=1 from=\S+ to=\S+$", deck, re.M)


def test_run_deck_needs_its_lines():
    print("template without its source or run lines")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    template = pfdcp.TEMPLATE.read_text()
    for line in ("Vref_src ref_src 0 {vdd}", "Vfb_src fb_src 0 {vdd}", "Vcp_enb cp_enb 0 0", "tran 2p 4n"):
        assert line in template
        with pytest.raises(WaveError):
            pfdcp.run_deck(template.replace(line, "* gone"), "/h", "/n", "near", cycles, 0.7, LOAD)


def test_load_deck_solves_the_dac_and_drives_vctl():
    print("deck that reads the DAC and bias at vctl")
    deck = pfdcp.load_deck(pfdcp.TEMPLATE.read_text(), "/h", "/n")
    assert deck.splitlines()[1:3] == [".include /h", ".include /n"]
    assert re.search(r"^Xdac .*\n\+ .* vbp dac_out vdd_aux 0 dac$", deck, re.M)
    assert re.search(r"^Xbias bias_en vbp vdd_aux 0 bias$", deck, re.M)
    assert re.search(r"^Vdac_out dac_out vctl 0$", deck, re.M)
    assert re.search(r"^Iprobe 0 vctl dc 0 ac 1$", deck, re.M)
    assert re.search(r"^ac lin 1 1e\+06 1e\+06$", deck, re.M)
    assert not re.search(r"^tran ", deck, re.M)
    lines = deck.splitlines()
    assert lines.index("option keepopinfo") < lines.index("ac lin 1 1e+06 1e+06")
    assert lines.index("ac lin 1 1e+06 1e+06") < lines.index("setplot op1") < lines.index("let dac_a = i(vdac_out)")
    assert "let admittance = -i(vdac_out) / v(vctl)" in lines
    assert "let dac_f = imag(admittance) / 6.283185307e+06" in lines


def test_run_deck_puts_the_equivalent_in_place_of_the_dac():
    print("charge run with the DAC and bias equivalent")
    template = pfdcp.TEMPLATE.read_text()
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    deck = pfdcp.run_deck(template, "/h", "/n", "near", cycles, 0.7, LOAD)
    for gone in ("Xdac ", "Xbias ", "Vdac_out ", "Xdrive_dac_on ", "Xdrive_bias_en ", "Cw_vbp "):
        assert not re.search(rf"^{gone}", deck, re.M)
    assert "vbp" not in re.sub(r"^\*.*$", "", deck, flags=re.M)
    current = float(re.search(r"^Idac vdd_aux vctl (\S+)$", deck, re.M).group(1))
    node, resistance = re.search(r"^Rdac vctl (\S+) (\S+)$", deck, re.M).groups()
    level = float(re.search(rf"^V\S+ {node} 0 (\S+)$", deck, re.M).group(1))
    capacitance = float(re.search(r"^Cdac vctl 0 (\S+)$", deck, re.M).group(1))

    # Check the equivalent's current at and above the operating point
    def into_vctl(volts):
        return current - (volts - level) / float(resistance)

    assert into_vctl(0.4096) == pytest.approx(24.28e-6, rel=1e-5)
    assert into_vctl(0.4196) == pytest.approx(24.28e-6 - 0.01 * 12.15e-6, rel=1e-5)
    assert capacitance == pytest.approx(61e-15, rel=1e-5)

    # Check that nothing else moved
    first, last = pfdcp.load_block(template.splitlines())
    kept = template.splitlines()[last + 1:]
    assert kept[:4] == deck.splitlines()[deck.splitlines().index(f"Cdac vctl 0 {capacitance:.6e}") + 1:][:4]


@pytest.mark.parametrize("load", [(24e-6, 0.41, -12e-6, 61e-15), (24e-6, 0.41, 12e-6, math.nan),
                                  (24e-6, 0.41, 12e-6), (0.0, 0.41, 12e-6, 61e-15)])
def test_run_deck_rejects_a_bad_load(load):
    print(f"DAC load {load}")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    with pytest.raises(WaveError):
        pfdcp.run_deck(pfdcp.TEMPLATE.read_text(), "/h", "/n", "near", cycles, 0.7, load)


def test_run_deck_needs_the_dac_block():
    print("template without its DAC and bias block")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    template = pfdcp.TEMPLATE.read_text().replace(pfdcp.LOAD_HEAD, "* gone")
    with pytest.raises(WaveError):
        pfdcp.run_deck(template, "/h", "/n", "near", cycles, 0.7, LOAD)
    with pytest.raises(WaveError):
        pfdcp.load_deck(pfdcp.TEMPLATE.read_text().replace("Vdac_out dac_out vctl 0", "* gone"), "/h", "/n")


def test_dac_load_reads_its_run(tmp_path, monkeypatch):
    print("DAC and bias equivalent from a stand-in log")
    log = "dac_a = 2.428e-05\nvctl_v = 0.4096\ndac_s = 1.215e-05\ndac_f = 6.1e-14\nweft_run_complete\n"
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: log)
    found = pfdcp.dac_load(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text())
    assert found == pytest.approx((2.428e-05, 0.4096, 1.215e-05, 6.1e-14), rel=1e-9)
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: log.replace("dac_f = 6.1e-14\n", ""))
    with pytest.raises(spice.SpiceError):
        pfdcp.dac_load(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text())
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: log.replace("1.215e-05", "-1.215e-05"))
    with pytest.raises(WaveError):
        pfdcp.dac_load(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text())


def test_bench_enable_reaches_the_pump_alone():
    print("pump enable in the bench template")
    deck = pfdcp.TEMPLATE.read_text()
    pump = re.search(r"^Xcp up upb dn dnb (\S+) ", deck, re.M).group(1)
    bias = re.search(r"^Xbias (\S+) ", deck, re.M).group(1)
    assert pump != bias
    pump_source = re.search(rf"^Xdrive\S* (\S+) {pump} vdd_drive 0 drive$", deck, re.M).group(1)
    bias_source = re.search(rf"^Xdrive\S* (\S+) {bias} vdd_drive 0 drive$", deck, re.M).group(1)
    assert re.search(rf"^V\S+ {pump_source} 0 0$", deck, re.M)
    assert re.search(rf"^V\S+ {bias_source} 0 0$", deck, re.M)


def test_bench_trim_is_code_8():
    print("trim lines of the bench template")
    deck = pfdcp.TEMPLATE.read_text()
    code = 0
    for bit in range(4):
        level = re.search(rf"^Vtrimb{bit} trimb{bit} 0 (\S+)$", deck, re.M).group(1)
        code |= (level == "0") << bit
    assert code == pfdcp.TRIM == 8


def test_sweep_gathers_rows(tmp_path, monkeypatch):
    print("sweep with a linear stand-in for ngspice")
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: linear_log(deck))
    rows, edges = pfdcp.sweep(fake_corner(tmp_path), workers=2)
    assert sorted(row[:3] for row in rows) == sorted(pfdcp.sweep_points())
    assert edges == {"up_rise": 1.0e-9, "up_fall": 1.03e-9, "dn_rise": 1.005e-9, "dn_fall": 1.031e-9}
    path = tmp_path / pfdcp.CHARGE_FILE
    pfdcp.write_charge(path, rows)
    result = pfdcp.figures(pfdcp.read_charge(path))
    assert result["gain_err_pct"] == pytest.approx(0, abs=1e-3)
    assert result["k_fc_per_ps"] == pytest.approx(0.011, rel=1e-5)
    assert result["reversals"] == 0
    assert result["off_charge_fc"] == pytest.approx(0.5, rel=1e-5)
    assert result["zero_charge_fc"] == pytest.approx(0, abs=1e-9)
    assert pfdcp.overlap(**edges) == pytest.approx(25e-12, abs=1e-16)


def test_failed_run_fails_the_sweep(tmp_path, monkeypatch):
    print("one run fails in ngspice")

    def run(deck, folder):
        if "run far" in deck.read_text():
            raise spice.SpiceError("run.sp failed (exit 1, singular matrix)")
        return linear_log(deck)

    monkeypatch.setattr(pfdcp.spice, "run", run)
    with pytest.raises(spice.SpiceError):
        pfdcp.sweep(fake_corner(tmp_path), workers=2)


def test_run_without_charge_fails(tmp_path, monkeypatch):
    print("run log without its charges")
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: "end_time = 5.6e-08\n")
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    with pytest.raises(spice.SpiceError):
        pfdcp.run_one(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text(), "near", cycles, LOAD)


def test_run_without_edges_fails(tmp_path, monkeypatch):
    print("near run log without its edges")
    monkeypatch.setattr(pfdcp.spice, "run",
                        lambda deck, folder: re.sub(r"^up_fall = .*\n", "", linear_log(deck), flags=re.M))
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    with pytest.raises(spice.SpiceError):
        pfdcp.run_one(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text(), "near", cycles, LOAD)


def test_too_small_step_is_run_once_more(tmp_path, monkeypatch):
    print("a run stops on a too-small step, then passes with the step cap")
    decks = []

    def run(deck, folder):
        decks.append(deck.read_text())
        if len(decks) == 1:
            raise spice.SpiceError("run.sp failed (exit 1, timestep too small)")
        return linear_log(deck)

    monkeypatch.setattr(pfdcp.spice, "run", run)
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    rows, _ = pfdcp.run_one(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text(), "near", cycles, LOAD)
    assert [row[3] for row in rows] == pytest.approx([K_C_PER_S * c.dt for c in cycles if c.measured])
    assert len(decks) == 2
    assert re.search(rf"^tran \S+ \S+ 0 {pfdcp.RETRY_STEP}$", decks[1], re.M)
    assert re.search(rf"^tran \S+ \S+ 0 {pfdcp.MAX_STEP}$", decks[0], re.M)


@pytest.mark.parametrize("reason", ["timestep too small", "singular matrix"])
def test_second_failure_or_other_fault_is_raised(tmp_path, monkeypatch, reason):
    print(f"a run fails with {reason} every time")
    calls = []

    def run(deck, folder):
        calls.append(deck)
        raise spice.SpiceError(f"run.sp failed (exit 1, {reason})")

    monkeypatch.setattr(pfdcp.spice, "run", run)
    cycles = dict(pfdcp.runs(pfdcp.sweep_points()))["near"]
    with pytest.raises(spice.SpiceError):
        pfdcp.run_one(fake_corner(tmp_path), pfdcp.TEMPLATE.read_text(), "near", cycles, LOAD)
    assert len(calls) == (2 if reason == "timestep too small" else 1)


def test_off_charge_known_answer():
    print("pump-off charge of 0.2 and -0.5 fC")
    result = pfdcp.figures(np.array(linear_rows()))
    assert result["off_charge_fc"] == pytest.approx(0.5, rel=1e-6)
    assert result["off_charge_ratio"] == pytest.approx(0.5e-15 / (K_C_PER_S * 1e-9), rel=1e-6)
    assert result["off_charge_ratio"] == pytest.approx(0.04545, rel=1e-3)


@pytest.mark.parametrize("charges", [{1e-9: 0.5e-15, -1e-9: -0.2e-15}, {-1e-9: -0.5e-15, 1e-9: 0.2e-15},
                                     {1e-9: -0.2e-15, -1e-9: 0.5e-15}, {-1e-9: 0.2e-15, 1e-9: -0.5e-15}])
def test_off_charge_picks_the_larger_in_either_order(charges):
    print(f"pump-off charges {charges}")
    dt = np.array(list(charges))
    assert pfdcp.off_charge(dt, np.array(list(charges.values()))) == pytest.approx(0.5e-15, rel=1e-9)
    rows = [(dt, 1.6e-9, 1, K_C_PER_S * dt) for dt in SWEEP_S] + off_rows(charges)
    assert pfdcp.figures(np.array(rows))["off_charge_fc"] == pytest.approx(0.5, rel=1e-6)
    assert pfdcp.figures(np.array(rows[::-1]))["off_charge_fc"] == pytest.approx(0.5, rel=1e-6)


def test_off_runs_stay_out_of_the_gain_figures():
    print("large pump-off charge against a linear sweep")
    rows = [row for row in linear_rows() if row[2] == 1] + off_rows({1e-9: -8e-15, -1e-9: 9e-15})
    result = pfdcp.figures(np.array(rows))
    assert result["gain_err_pct"] == pytest.approx(0, abs=1e-9)
    assert result["reversals"] == 0
    assert result["points"] == SWEEP_S.size
    assert result["k_fc_per_ps"] == pytest.approx(0.011, rel=1e-9)
    assert result["off_charge_fc"] == pytest.approx(9, rel=1e-6)


@pytest.mark.parametrize("charges", [{1e-9: 0.2e-15}, {-1e-9: 0.2e-15}, {},
                                     {1e-9: 0.2e-15, -0.5e-9: 0.1e-15}])
def test_missing_off_run_raises(charges):
    print(f"pump-off runs {sorted(charges)}")
    rows = [(dt, 1.6e-9, 1, K_C_PER_S * dt) for dt in SWEEP_S] + off_rows(charges)
    with pytest.raises(WaveError):
        pfdcp.figures(np.array(rows))


def test_repeated_off_run_raises():
    print("two pump-off runs at +1 ns")
    with pytest.raises(WaveError):
        pfdcp.off_charge([1e-9, 1e-9, -1e-9], [1e-16, 2e-16, 1e-16])


def test_off_runs_in_the_sweep():
    print("pump-off points of the sweep")
    off = [(dt, high) for dt, high, on in pfdcp.sweep_points() if not on]
    assert sorted(off) == [(-1e-9, pfdcp.NOMINAL_HIGH_S), (1e-9, pfdcp.NOMINAL_HIGH_S)]


@pytest.mark.parametrize("offset_c, expected_fc", [(0.12e-15, 0.12), (-0.12e-15, -0.12), (0.0, 0.0)])
def test_zero_charge_known_answer(offset_c, expected_fc):
    print(f"charge of {expected_fc} fC at zero")
    rows = [(dt, 1.6e-9, 1, K_C_PER_S * dt + (offset_c if dt == 0 else 0.0)) for dt in SWEEP_S]
    result = pfdcp.figures(np.array(rows + off_rows()))
    assert result["zero_charge_fc"] == pytest.approx(expected_fc, abs=1e-9)
    near = pfdcp.near_figures(np.array([row for row in rows if abs(row[0]) <= 25e-12]))
    assert near["zero_charge_fc"] == pytest.approx(expected_fc, abs=1e-9)
    assert near["points"] == 11


def test_zero_charge_needs_one_point_at_zero():
    print("no point or two points at zero")
    with pytest.raises(WaveError):
        pfdcp.zero_charge([1e-12, -1e-12], [1e-17, -1e-17])
    with pytest.raises(WaveError):
        pfdcp.zero_charge([0.0, 0.0, 1e-12], [1e-17, 2e-17, 3e-17])


@pytest.mark.parametrize("edges, width", [((1.000e-9, 1.030e-9, 1.000e-9, 1.030e-9), 30e-12),
                                          ((1.000e-9, 1.030e-9, 1.005e-9, 1.031e-9), 25e-12),
                                          ((1.005e-9, 1.031e-9, 1.000e-9, 1.030e-9), 25e-12),
                                          ((1.000e-9, 1.015e-9, 1.000e-9, 1.030e-9), 15e-12),
                                          ((1.000e-9, 1.030e-9, 1.000e-9, 1.015e-9), 15e-12)])
def test_overlap_known_answer_in_both_orders(edges, width):
    print(f"overlap of UP and DN edges {edges}")
    assert pfdcp.overlap(*edges) == pytest.approx(width, abs=1e-16)


@pytest.mark.parametrize("edges", [(1.030e-9, 1.000e-9, 1.000e-9, 1.030e-9),
                                   (1.000e-9, 1.030e-9, 1.030e-9, 1.000e-9),
                                   (1.000e-9, 1.010e-9, 1.020e-9, 1.030e-9),
                                   (1.000e-9, math.nan, 1.000e-9, 1.030e-9),
                                   (1.000e-9, "1.03e-9", 1.000e-9, 1.030e-9)])
def test_overlap_rejects_swapped_or_garbled_edges(edges):
    print(f"bad edges {edges}")
    with pytest.raises(WaveError):
        pfdcp.overlap(*edges)


@pytest.mark.parametrize("up, down, pct", [(10e-6, -10e-6, 0.0), (10.5e-6, -9.5e-6, 10.0),
                                           (9.5e-6, -10.5e-6, -10.0), (20e-6, -10e-6, 66.6667)])
def test_match_known_answer(up, down, pct):
    print(f"match of {up * 1e6:g} uA up and {down * 1e6:g} uA down")
    assert 100 * pfdcp.match(up, down) == pytest.approx(pct, rel=1e-5, abs=1e-9)


@pytest.mark.parametrize("up, down", [(-10e-6, 10e-6), (10e-6, 10e-6), (-10e-6, -10e-6), (0.0, -10e-6),
                                      (math.nan, -10e-6), (10e-6, math.inf)])
def test_match_rejects_wrong_signs_and_garbage(up, down):
    print(f"bad pump currents {up} and {down}")
    with pytest.raises(WaveError):
        pfdcp.match(up, down)


def test_pump_deck_steps_both_sides_at_each_level():
    print("pump deck at 0.46 V and 50 mV above")
    deck = pfdcp.pump_deck("/h.spice", "/n.spice", 0.665, 0.46, 0.05, trim=8)
    assert deck.splitlines()[0].startswith("*")
    assert deck.splitlines()[1:3] == [".include /h.spice", ".include /n.spice"]
    levels = re.search(r"^Vvctl vctl 0 pwl\((.*)\)$", deck, re.M).group(1).split()
    assert [float(value) for value in levels] == pytest.approx([0, 0.46, 1e-9, 0.46, 1.02e-9, 0.51])
    assert [re.search(rf"^Vtrim{i} trim{i} 0 \{{vdd\*(\d)\}}$", deck, re.M).group(1)
            for i in range(4)] == ["0", "0", "0", "1"]
    for side in ("idle", "up", "down"):
        assert re.search(rf"^meas tran {side}_0 find i\(vcharge\) at=9\.9000e-10$", deck, re.M)
        assert re.search(rf"^meas tran {side}_1 find i\(vcharge\) at=1\.5000e-09$", deck, re.M)
    assert deck.count("\ntran ") == 3
    assert deck.index("alter Vup dc=0.665") < deck.index("meas tran up_0")
    assert deck.index("alter Vdn dc=0.665") < deck.index("meas tran down_0")
    assert spice.DONE in deck


def test_pump_currents_take_off_the_idle_current(tmp_path, monkeypatch):
    print("pump currents from a stand-in log")
    log = ("idle_0 = 1.0e-07\nup_0 = 2.01e-05\ndown_0 = -1.89e-05\n"
           "idle_1 = -1.0e-07\nup_1 = 1.79e-05\ndown_1 = -1.91e-05\nweft_run_complete\n")
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: log)
    found = pfdcp.pump_currents(fake_corner(tmp_path), 0.46)
    assert np.allclose(found, [(2.0e-05, -1.9e-05), (1.8e-05, -1.9e-05)], rtol=0, atol=1e-12)
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: "up_0 = 2.0e-05\nweft_run_complete\n")
    with pytest.raises(spice.SpiceError):
        pfdcp.pump_currents(fake_corner(tmp_path), 0.46)


def test_main_prints_points_and_cpu_minutes(tmp_path, monkeypatch, capsys):
    print("whole bench with a linear stand-in for ngspice")
    for name in ("header.spice", "cells.spice"):
        (tmp_path / name).write_text("* stand-in\n")
    environment = {"SIGNOFF_CORNER": "tt", "SIGNOFF_VDD": "0.7", "SIGNOFF_TEMP": "25",
                   "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                   "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_DIR": str(tmp_path)}
    for key, value in environment.items():
        monkeypatch.setenv(key, value)
    monkeypatch.delenv("WEFT_PFDCP_POINTS", raising=False)
    monkeypatch.setattr(pfdcp.spice, "run", lambda deck, folder: linear_log(deck))
    monkeypatch.setattr(pfdcp, "pump_currents",
                        lambda corner, vctl_v: [(40e-6, -40e-6), (38e-6, -41e-6)])
    monkeypatch.setattr(pfdcp.spice, "cpu_minutes", lambda: 2.5)
    pfdcp.main()
    figures = dict(re.findall(r"^(\w+) = (\S+)$", capsys.readouterr().out, re.M))
    assert float(figures["points"]) == 31
    assert float(figures["cpu_minutes"]) == pytest.approx(2.5)
    assert float(figures["gain_err_pct"]) == pytest.approx(0, abs=1e-3)
