"""Model bench measurements per code and of the edges' timing noise."""

import math

import numpy as np
import pytest

from weft import codepoints, edgenoise, pfdcp
from weft.wave import WaveError

K_A = 22e-6


# Detector knee

def charge_rows(knee_ps, slope_small=0.8, zero_c=5e-18,
                sizes_ps=pfdcp.SMALL_PS + pfdcp.LARGE_PS):
    dt_ps = np.array(sorted([0.0] + [s for s in sizes_ps] + [-s for s in sizes_ps]))
    charge = codepoints.detector_curve_ps(dt_ps, slope_small, knee_ps) * 1e-12 * K_A + zero_c
    return dt_ps * 1e-12, charge


@pytest.mark.parametrize("knee_ps", [6.0, 12.0, 40.0])
def test_knee_known_answer(knee_ps):
    dt, charge = charge_rows(knee_ps)
    found = codepoints.detector_knee_ps(dt, charge, K_A, 0.8)
    print(f"knee {knee_ps} ps found at {found} ps")
    assert found == pytest.approx(knee_ps, abs=0.1)


def test_knee_beyond_the_span_fails():
    print(f"knee 93 ps against a span of {codepoints.KNEE_SPAN_S * 1e12:g} ps")
    dt, charge = charge_rows(93.0)
    with pytest.raises(WaveError, match="end of its span"):
        codepoints.detector_knee_ps(dt, charge, K_A, 0.8)


def test_knee_of_a_slope_above_one():
    dt, charge = charge_rows(30.0, slope_small=1.2)
    assert codepoints.detector_knee_ps(dt, charge, K_A, 1.2) == pytest.approx(30.0, abs=0.1)


def test_knee_sees_the_sign_of_the_error():
    # A curve whose charge is swapped in sign fits no knee inside the span
    dt, charge = charge_rows(40.0)
    with pytest.raises(WaveError, match="end of its span"):
        codepoints.detector_knee_ps(dt, -charge, K_A, 0.8)


def test_knee_of_a_linear_detector_fails():
    dt, charge = charge_rows(40.0, slope_small=1.0)
    with pytest.raises(WaveError, match="no knee"):
        codepoints.detector_knee_ps(dt, charge, K_A, 1.0)


@pytest.mark.parametrize("change", ["nan", "short", "no zero", "gain"])
def test_knee_of_garbled_rows_fails(change):
    dt, charge = charge_rows(40.0)
    gain = K_A
    if change == "nan":
        charge[3] = math.nan
    elif change == "short":
        dt, charge = dt[:-1], charge
    elif change == "no zero":
        keep = dt != 0
        dt, charge = dt[keep], charge[keep]
    else:
        gain = 0.0
    with pytest.raises(WaveError):
        codepoints.detector_knee_ps(dt, charge, gain, 0.8)


def test_knee_from_a_charge_file(tmp_path):
    dt, charge = charge_rows(55.0)
    path = tmp_path / "charge.txt"
    lines = ["* dt_s fb_high_s pump_on charge_c start_s stop_s end_s"]
    lines += [f"{d:.9e} 1.6e-09 1 {q:.9e} 0 2.5e-09 3e-09" for d, q in zip(dt, charge)]
    lines += ["1e-09 1.6e-09 0 1e-17 0 2.5e-09 3e-09", "-1.5e-09 1.2e-09 1 -9e-14 0 2.5e-09 3e-09"]
    path.write_text("\n".join(lines) + "\n")
    assert codepoints.run_knee(path, 0.8, K_A) == pytest.approx(55.0, abs=0.1)
    path.write_text(path.read_text().replace("2.5e-09 3e-09", "2.5e-09 1e-09", 1))
    with pytest.raises(WaveError, match="stopped"):
        codepoints.run_knee(path, 0.8, K_A)


# Codes and pump ratios

def test_row_codes_hold_the_lock_codes_and_ends():
    locks = {13: (3, 512.4, 0.4), 24: (12, 101.6, 0.41), 16: (8, 512.49, 0.4)}
    assert codepoints.row_codes(locks, (64, 959), 460) == [64.0, 102.0, 460.0, 512.0, 959.0]
    with pytest.raises(WaveError):
        codepoints.row_codes({13: (3, 1030.0, 0.4)}, (64, 959), 460)


def pump_values(ictl_a=20e-6, scale=1.0):
    found = {}
    for trim in range(16):
        current = ictl_a * scale * (0.5 + trim / 10)
        found[f"up_0_{trim}"] = -1.02 * current
        found[f"dn_0_{trim}"] = 0.98 * current
    return found


def test_pump_ratios_known_answer():
    ratios = codepoints.pump_ratios(pump_values(), 0, 20e-6, range(16))
    assert ratios == pytest.approx([0.5 + trim / 10 for trim in range(16)], rel=1e-12)
    doubled = codepoints.pump_ratios(pump_values(scale=2.0), 0, 20e-6, [8, 9])
    assert doubled == pytest.approx([2.6, 2.8])


def test_pump_ratios_refuse_one_sign_and_a_stale_trim():
    found = pump_values()
    found["dn_0_4"] = -found["dn_0_4"]
    with pytest.raises(WaveError, match="one sign"):
        codepoints.pump_ratios(found, 0, 20e-6, range(16))
    found = pump_values()
    found["up_0_9"], found["dn_0_9"] = found["up_0_8"], found["dn_0_8"]
    with pytest.raises(WaveError, match="does not rise"):
        codepoints.pump_ratios(found, 0, 20e-6, range(16))
    with pytest.raises(WaveError):
        codepoints.pump_ratios(pump_values(), 0, 0.0, range(16))
    with pytest.raises(KeyError):
        codepoints.pump_ratios(pump_values(), 1, 20e-6, range(16))


def test_control_point_deck_reads_each_code(tmp_path):
    class Corner:
        vdd = 0.7
        header = tmp_path / "h.spice"
        netlist = tmp_path / "n.spice"
    deck = codepoints.control_point_deck(Corner, [10e-6, 30e-6], tmp_path / "c.sp").read_text()
    assert deck.count("\nop\n") == 2 and deck.count("ac lin 1 1000 1000") == 2
    assert "alter Ictl dc = 3.000000e-05" in deck
    assert "let g_1 = real(1 / v(vctl))" in deck
    assert "Iprobe 0 vctl dc 0 ac 1" in deck


def test_control_currents_between_the_known_codes():
    class Point:
        def __init__(self, current):
            self.ictl_a = current
    controls = {959: Point(50e-6), 64: Point(5e-6), 460: Point(25e-6)}
    found = codepoints.control_currents(controls, [64, 262, 959])
    assert found == pytest.approx([5e-6, 15e-6, 50e-6], rel=1e-12)
    with pytest.raises(WaveError, match="outside"):
        codepoints.control_currents(controls, [1000])
    with pytest.raises(WaveError):
        codepoints.control_currents({460: Point(25e-6)}, [460])


# Edge timing noise

def test_sensitivity_known_answer():
    gains = edgenoise.sensitivity_s_per_c([1e-15, 2e-15], [7e10, -7e10])
    assert gains == pytest.approx([1 / 7e-5, 0.5 / 7e-5], rel=1e-12)
    with pytest.raises(WaveError):
        edgenoise.sensitivity_s_per_c([0.0], [7e10])
    with pytest.raises(WaveError):
        edgenoise.sensitivity_s_per_c([1e-15, 1e-15], [7e10])


def test_edge_timing_density_white_and_flicker():
    f_hz = np.array([1e4, 1e6, 1e10])
    white = 4e-24
    density = np.array([[white + 4e-20, white + 4e-22, white]])
    gain, tau, rate = 2e4, 10e-12, 312.5e6
    found = edgenoise.edge_timing_density(f_hz, [gain], [tau], density, rate)
    floor = 2 * gain ** 2 * white * tau / 2 / rate
    assert found[-1] == pytest.approx(floor, rel=1e-12)
    assert found[0] == pytest.approx(floor + gain ** 2 * tau ** 2 * 4e-20, rel=1e-12)
    sigma = edgenoise.white_sigma_s([gain], [tau], [white])
    assert sigma == pytest.approx(math.sqrt(gain ** 2 * white * tau / 2), rel=1e-12)

    # Two equal switches add in power, in either order
    two = edgenoise.edge_timing_density(f_hz, [gain, 2 * gain], [tau, tau],
                                        np.vstack([density, density]), rate)
    turned = edgenoise.edge_timing_density(f_hz, [2 * gain, gain], [tau, tau],
                                           np.vstack([density, density]), rate)
    assert two == pytest.approx(5 * found, rel=1e-12)
    assert turned == pytest.approx(two, rel=1e-12)


def test_edge_timing_density_refuses_bad_input():
    f_hz = np.array([1e4, 1e10])
    with pytest.raises(WaveError):
        edgenoise.edge_timing_density(f_hz, [1e4], [1e-11], np.array([[1e-24]]), 1e8)
    with pytest.raises(WaveError):
        edgenoise.edge_timing_density(f_hz, [1e4], [0.0], np.array([[1e-24, 1e-24]]), 1e8)
    with pytest.raises(WaveError):
        edgenoise.edge_timing_density(f_hz, [1e4], [1e-11], np.array([[-1e-24, 1e-24]]), 1e8)


def test_cell_nets_name_ports_and_inner_nets():
    nets = edgenoise.cell_nets("buf", {"in": "n3", "out": "clkout", "vdd": None, "vss": None},
                               "xbuf")
    assert nets == ["xbuf.first", "xbuf.second", "clkout"]


def ramp_waves(t, edges, vdd=0.7, rise=10e-12):
    """A square wave that rises at each of edges and falls half way to the next."""
    v = np.zeros_like(t)
    for start in edges:
        v += np.clip((t - start) / rise + 0.5, 0, 1) * vdd
        v -= np.clip((t - start - 0.5e-9) / rise + 0.5, 0, 1) * vdd
    return v


def test_buffer_path_traced_back_from_its_output():
    block = edgenoise.Block("buffer", (), {}, ("n3", "xbuf.first", "clkout"),
                            (edgenoise.Stage("n3", "clkout", ("xbuf.first", "clkout")),),
                            1e-9, 1e9)
    t = np.arange(0, 4e-9, 0.5e-12)
    waves = {"n3": 0.7 - ramp_waves(t, [0.2e-9, 1.2e-9, 2.2e-9, 3.2e-9]),
             "xbuf.first": ramp_waves(t, [0.23e-9, 1.23e-9, 2.23e-9, 3.23e-9]),
             "clkout": 0.7 - ramp_waves(t, [0.25e-9, 1.25e-9, 2.25e-9, 3.25e-9])}
    event = edgenoise.anchor_s(block, t, waves, 1.5e-9, 2.5e-9, 0.7)
    assert event == pytest.approx(1.75e-9, abs=1e-13)
    switches = edgenoise.find_switches(block, t, waves, event, 0.7)
    assert [switch.net for switch in switches] == ["xbuf.first", "clkout"]
    assert switches[0].time_s == pytest.approx(1.73e-9, abs=1e-13)
    assert switches[0].slope_v_per_s == pytest.approx(-0.7 / 10e-12, rel=1e-6)
    assert switches[0].levels["n3"] == pytest.approx(0.7, abs=1e-6)
    figure = edgenoise.block_figure(block, t, waves, 1.25e-9, 2.25e-9, 0.7)
    assert figure == pytest.approx(0.5e-9, abs=1e-13)

    # An output that never rises in the period fails
    waves["clkout"] = np.zeros_like(t)
    with pytest.raises(WaveError):
        edgenoise.block_figure(block, t, waves, 1.25e-9, 2.25e-9, 0.7)


def test_code_figures_name_the_pole_at_each_code():
    from test_model_codes import points
    from test_model_corner import corner
    blocks = corner(code_points=points())
    locks = {13: (15, 262.0, 0.4), 24: (1, 959.0, 0.42)}
    trims = (0,) * 15 + (5,)
    figures = codepoints.code_figures(blocks, locks, (64, 959), trims)
    print(figures)
    assert figures["model_pole_mhz_code64"] == pytest.approx(100 * 200 / 300, rel=1e-12)
    assert figures["model_pole_mhz_code460"] == pytest.approx(100, rel=1e-12)
    assert figures["model_pole_mhz_code959"] == pytest.approx(100 * 400 / 300, rel=1e-12)
    assert figures["model_pole_mhz_r13"] == pytest.approx(100 * math.sqrt(200 / 300), rel=1e-12)
    assert figures["model_pump_ratio_r13"] == pytest.approx(blocks.pump_ratio[5] * math.sqrt(1.2),
                                                            rel=1e-12)
    assert figures["model_pump_ratio_r24"] == pytest.approx(blocks.pump_ratio[0] * 0.9, rel=1e-12)
