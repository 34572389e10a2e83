"""Preset code, band and trim choices."""

import math

import pytest

from weft import decks, presets, spice
from weft.presets import Point


def band_points(lnf_of_code, codes=(250, 410, 570)):
    return [Point(8, code, math.exp(lnf_of_code(code)), 0.4, 20e-6) for code in codes]


def test_code_for_a_known_curve():
    # ln f = ln 4.9 GHz + 4e-4 (c - 250) - 2e-7 (c - 250)^2, target at c = 330
    curve = lambda c: math.log(4.9e9) + 4e-4 * (c - 250) - 2e-7 * (c - 250) ** 2
    code, slope = presets.code_for(band_points(curve), math.exp(curve(330)))
    print(f"code {code}, slope {slope * 1e6:.1f} ppm")
    assert code == 330
    assert slope * 1e6 == pytest.approx(400 - 2 * 0.2 * 80, abs=0.5)


def test_slope_is_local_not_average():
    curve = lambda c: math.log(4.9e9) + 4e-4 * (c - 250) - 2e-7 * (c - 250) ** 2
    points = band_points(curve)
    low, high = presets.lnf_slope(points, 250), presets.lnf_slope(points, 570)
    assert low * 1e6 == pytest.approx(400, abs=0.5)
    assert high * 1e6 == pytest.approx(272, abs=0.5)


def test_code_for_in_either_order_of_points():
    curve = lambda c: math.log(5e9) + 3e-4 * (c - 410)
    forward = presets.code_for(band_points(curve), 5.05e9)
    backward = presets.code_for(band_points(curve)[::-1], 5.05e9)
    assert forward[0] == backward[0] == round(410 + math.log(1.01) / 3e-4)


def test_code_for_rejects_a_falling_band():
    curve = lambda c: math.log(5e9) - 3e-4 * (c - 410)
    with pytest.raises(spice.SpiceError):
        presets.code_for(band_points(curve), 5e9)


def test_code_for_needs_three_codes():
    curve = lambda c: math.log(5e9) + 3e-4 * (c - 410)
    with pytest.raises(spice.SpiceError):
        presets.code_for(band_points(curve, (250, 250, 570)), 5e9)


def test_nearest_band_in_ln_f():
    points = [Point(b, 410, f, 0.4, 20e-6) for b, f in ((7, 5.4e9), (8, 5.1e9), (9, 4.6e9))]
    assert presets.nearest_band(points, 5.0e9) == 8
    assert presets.nearest_band(points[::-1], 5.0e9) == 8
    assert presets.nearest_band(points, 4.7e9) == 9


def test_trim_law():
    assert presets.trim_scale(8) == 1.0
    assert presets.trim_scale(0) == pytest.approx(7 * 19 / 304)
    assert presets.trim_scale(7) == pytest.approx(7 * 40 / 304)
    assert presets.trim_scale(15) == pytest.approx(16 * 40 / 304)
    assert presets.trim_scale(3) == pytest.approx(7 * 28 / 304)
    assert presets.trim_scale(11) == pytest.approx(16 * 28 / 304)
    # Code 8 stays above code 7, and code 15 passes twice code 8
    assert presets.trim_scale(7) < presets.trim_scale(8) < presets.trim_scale(15) / 2
    scales = [presets.trim_scale(t) for t in range(16)]
    assert scales == sorted(scales)


def test_trim_for_known_scale():
    # alpha 0.4 and I_cp/I_ctl 0.6 at trim 8 give g 0.24, so g 0.29 needs 1.21 times: trim 9
    print([round(0.24 * presets.trim_scale(t), 3) for t in range(16)])
    assert presets.trim_for(0.29, 0.4, 0.6) == 9
    assert presets.trim_for(0.29, 0.4, 0.725) == 8
    assert presets.trim_for(0.29, 0.8, 0.6) == 2
    assert presets.trim_for(0.29, 0.4, 0.25) == 15
    assert presets.trim_for(0.29, 0.4, 1.6) == 0
    with pytest.raises(spice.SpiceError):
        presets.trim_for(0.29, 0.0, 0.6)


def test_admittance_run_uses_the_sparse_solver_and_opens_the_divider_link(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    plain = presets.oscillator_deck(corner, (8, 410), tmp_path / "plain.sp").read_text()
    probe = presets.oscillator_deck(corner, (8, 410), tmp_path / "probe.sp",
                                    admittance=True).read_text()
    assert " klu " in plain and " klu " not in probe
    assert "alter Rdiv_link 1e12" in probe and "alter Rdiv_link" not in plain
    # The link opens before the small-signal step, never before the transient
    assert probe.index("alter Rdiv_link") > probe.index("tran ")
    assert probe.index("alter Rdiv_link") < probe.index("ac lin")


def test_header_rejects_an_unknown_solver(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    with pytest.raises(ValueError):
        decks.header(corner, "title", solver="gmres")


def test_ring_gain_is_local():
    # ln f = 22.3 + 0.5 u - 0.1 u^2 with u = ln(I / 20 uA): the slope at 25 uA is 0.5 - 0.2 ln 1.25
    def point(ictl):
        u = math.log(ictl / 20e-6)
        return Point(7, 0, math.exp(22.3 + 0.5 * u - 0.1 * u * u), 0.4, ictl)
    points = [point(i) for i in (16e-6, 20e-6, 26e-6, 22e-6)]
    for at in (25e-6, 17e-6):
        expected = 0.5 - 0.2 * math.log(at / 20e-6)
        assert presets.ring_gain(points, at) == pytest.approx(expected, rel=1e-6)
        assert presets.ring_gain(points[::-1], at) == pytest.approx(expected, rel=1e-6)
    with pytest.raises(spice.SpiceError):
        presets.ring_gain(points, 30e-6)
    with pytest.raises(spice.SpiceError):
        presets.ring_gain(points[:2] + points[:1], 18e-6)


def test_fit_runs_measure_after_the_settle_and_read_the_dac(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    fit = presets.oscillator_deck(corner, (8, 410), tmp_path / "fit.sp", admittance=True,
                                  settle_s=presets.FIT_SETTLE_S).read_text()
    band = presets.oscillator_deck(corner, (8, 410), tmp_path / "band.sp").read_text()
    assert "rise=1 from=1.2000e-08" in fit and "rise=1 from=1.5000e-09" in band
    assert "tran 1p 1.4000e-08 0 2p" in fit and "tran 1p 5.0000e-09 0 2p" in band
    assert 'echo "b_dac = $&b_dac"' in fit and "b_dac" not in band


def test_pump_gain_from_late_and_early_charges():
    # 13 uA per unit error over 50 ps, with 0.4 fC of idle charge in both runs
    late, early = 13e-6 * 50e-12 + 0.4e-15, -13e-6 * 50e-12 + 0.4e-15
    assert presets.pump_gain(late, early) == pytest.approx(13e-6)
    with pytest.raises(spice.SpiceError):
        presets.pump_gain(early, late)
    with pytest.raises(spice.SpiceError):
        presets.pump_gain(late, early, skew_s=0.0)


def test_gain_takes_the_pump_charge_and_the_ring_share():
    found = presets.Presets(band=7, code=325, vctl_v=0.4, alpha=0.44, icp_a=14e-6,
                            pump_k_a=13.3e-6, ictl_a=21.3e-6, gm_s=344e-6, g_dac_s=24e-6)
    assert found.ring_share == pytest.approx(320 / 344)
    assert found.g == pytest.approx(0.44 * 13.3 / 21.3 * 320 / 344)


def test_charge_deck_measures_the_third_cycle(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    late = presets.charge_deck(corner, 0.398, 13, 50e-12, tmp_path / "late.sp").read_text()
    early = presets.charge_deck(corner, 0.398, 13, -50e-12, tmp_path / "early.sp").read_text()
    assert "pulse({vdd} 0 5.500000e-10 " in late and "pulse({vdd} 0 4.500000e-10 " in early
    assert "integ i(vcp) from=5.300000e-09 to=8.500000e-09" in late
    assert "Vvctl vctl 0 0.39800" in late


def test_charge_retries_edit_the_charge_deck(tmp_path):
    print("each charge retry changes the deck's solver settings")
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = presets.charge_deck(corner, 0.398, 13, 50e-12, tmp_path / "late.sp").read_text()
    for label, edits in presets.CHARGE_RETRIES:
        assert all(old in text for old in edits), label
    klu = dict(presets.CHARGE_RETRIES)["the KLU solver"]
    edited = text
    for old, new in klu.items():
        edited = edited.replace(old, new)
    assert ".options method=gear klu rshunt=1e10" in edited
