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
    case = presets.case_at(8, 410, presets.BAND_SETTLE_S, presets.BAND_WINDOW_S)
    plain = presets.oscillator_deck(corner, case, tmp_path / "plain.sp").read_text()
    probe = presets.admittance_deck(corner, 8, 410, tmp_path / "probe.sp").read_text()
    assert " klu " in plain and " klu " not in probe
    assert "alter Rdiv_link 1e12" in probe and "alter Rdiv_link" not in plain
    # The link opens before the small-signal step, and the probe runs no transient
    assert probe.index("alter Rdiv_link") < probe.index("ac lin")
    assert "tran " not in probe and "ac lin" not in plain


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


def test_oscillator_deck_measures_in_its_window(tmp_path):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    case = presets.case_at(8, 250, presets.FIT_SETTLE_S, presets.FIT_WINDOW_S)
    text = presets.oscillator_deck(corner, case, tmp_path / "fit.sp").read_text()
    assert "tran 1p 1.4000e-08 0 2p" in text
    assert "t_b0 when v(n3)=0.35 rise=6 from=1.2000e-08 to=1.4000e-08" in text
    assert 'echo "bias_ctat_p_0 = $&ctat_p_avg0"' in text
    # Code 250 switches in unary cells 1 to 7 and binary bits 1, 3 and 4, each line active low,
    # and band 8 switches in segments 0 to 7
    assert ".param bit_unitb7=0" in text and ".param bit_unitb8=1" in text
    assert ".param bit_bitb1=0" in text and ".param bit_bitb0=1" in text
    assert ".param bit_seg7=1" in text and ".param bit_seg8=0" in text


def case_values(f_hz, vctl_v, ictl_a):
    found = {key: 0.3 for key in presets.CASE_VALUES}
    found.update(f=f_hz, vctl=vctl_v, ictl=ictl_a, vbp=0.48 + vctl_v / 100)
    return found


def test_interpolate_a_known_quadratic():
    curve = lambda c: math.log(4.9e9) + 4e-4 * (c - 250) - 2e-7 * (c - 250) ** 2
    vctl = lambda c: 0.39 + 5e-5 * (c - 250) + 1e-8 * (c - 250) ** 2
    codes = (570, 250, 410)
    points = [Point(8, c, math.exp(curve(c)), vctl(c), 20e-6 * (1 + c / 1000)) for c in codes]
    values = [case_values(p.f_hz, p.vctl_v, p.ictl_a) for p in points]
    point, found = presets.interpolate(points, values, 330)
    assert point.code == 330 and point.band == 8
    assert math.log(point.f_hz) == pytest.approx(curve(330), abs=1e-9)
    assert point.vctl_v == pytest.approx(vctl(330), abs=1e-9)
    assert found["vbp"] == pytest.approx(0.48 + vctl(330) / 100, abs=1e-9)
    # Control current rises with the code, so the interpolation lies between its neighbours
    assert 20e-6 * 1.25 < point.ictl_a < 20e-6 * 1.41
    with pytest.raises(spice.SpiceError):
        presets.interpolate(points, values, 600)
    with pytest.raises(spice.SpiceError):
        presets.interpolate(points[:2] + points[:1], values[:2] + values[:1], 300)


def test_run_case_fails_on_a_missing_value(tmp_path, monkeypatch):
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    case = presets.case_at(7, 250, 12e-9, 2e-9)
    good = "\n".join(f"{key}_0 = {value}" for key, value in case_values(5e9, 0.4, 2e-5).items())
    monkeypatch.setattr(spice, "run", lambda deck, folder: good)
    point, value = presets.run_case(corner, tmp_path, case, "code_250")
    assert (point.band, point.code, point.f_hz) == (7, 250, 5e9)
    assert value["vbp"] == pytest.approx(0.484)
    for bad in (good.replace("f_0 = ", "f_one = "), good.replace("vctl_0 = 0.4", "vctl_0 = nan(ind)"),
                good.replace("f_0 = 5000000000.0", "f_0 = 5e5")):
        monkeypatch.setattr(spice, "run", lambda deck, folder, log=bad: log)
        with pytest.raises(spice.SpiceError):
            presets.run_case(corner, tmp_path, case, "code_250")


def test_fit_runs_the_preset_only_outside_the_fit_codes(tmp_path, monkeypatch):
    print("a preset among the fit's codes is interpolated, one beyond them is run")
    curve = lambda c: math.log(4.9e9) + 3e-4 * (c - 250) - 1e-7 * (c - 250) ** 2
    ran = []

    def run_case(corner, folder, case, name):
        ran.append(case.code)
        point = Point(case.band, case.code, math.exp(curve(case.code)), 0.39 + 5e-5 * case.code,
                      20e-6 * (1 + case.code / 1000))
        return point, case_values(point.f_hz, point.vctl_v, point.ictl_a)

    admittance = {"g_vctl": 3.9e-4, "b_vctl": 3.8e-5, "b_diode": 4e-8, "b_dac": 3e-6, "g_dac": 2e-5}
    monkeypatch.setattr(presets, "run_case", run_case)
    monkeypatch.setattr(presets, "run_admittance", lambda *args: admittance)
    monkeypatch.setattr(presets, "pump_current", lambda *args: 27e-6)
    monkeypatch.setattr(presets, "pump_charge_gain", lambda *args: 26e-6)
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    for code, runs in ((330, [250, 410, 570]), (620, [250, 410, 570, 620])):
        ran.clear()
        found, final = presets.fit_band(corner, tmp_path, 8, math.exp(curve(code)), 12e-9)
        assert found.code == final.code == code and ran == runs
        assert math.log(final.f_hz) == pytest.approx(curve(code), abs=1e-9)
        assert [p.code for p in found.points] == [250, 410, 570, code]


def fitted(band, target):
    """A band fit's presets and point at code 500, as a stand-in for the oscillator runs."""
    found = presets.Presets(band=band, code=500, vctl_v=0.4, alpha=0.3, pump_k_a=2.6e-5,
                            icp_a=2.7e-5, ictl_a=2.5e-5, gm_s=3.9e-4, g_dac_s=2e-5,
                            c_vctl_f=6e-13, c_dac_f=5e-14)
    return found, Point(band, 500, target, 0.4, 2.5e-5)


def test_band_scan_windows_and_choice(tmp_path, monkeypatch):
    print("the band runs end soon after their sixth rise, and the nearest candidate wins")
    ran = []

    def run_case(corner, folder, case, name):
        ran.append((name, case.band, case.code, case.start_s, case.stop_s))
        f_hz = 9.26e9 * math.exp(-0.0817 * case.band)
        point = Point(case.band, case.code, f_hz, 0.4, 2e-5)
        return point, case_values(f_hz, 0.4, 2e-5)

    def fit_band(corner, folder, band, target, settle_s, trim=None):
        ran.append(("fit", band, settle_s))
        return fitted(band, target)

    monkeypatch.setattr(presets, "run_case", run_case)
    monkeypatch.setattr(presets, "fit_band", fit_band)
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    found = presets.measure(corner, tmp_path)
    # ln(9.26 / 5) / 0.0817 is 7.55, so band 8 runs first, and at 4.82 GHz it lies below
    # 5 GHz, so band 7 (5.23 GHz) is the only neighbour run, and band 8 lies nearest
    assert [r[0] for r in ran] == ["bands_coarse_0", "bands_coarse_15", "bands_fine_8",
                                   "bands_fine_7", "fit"]
    assert ran[0][3:] == pytest.approx((1.5e-9, 3.0e-9))
    assert ran[1][3:] == pytest.approx((1.5e-9, 5.0e-9))
    assert ran[2][3:] == pytest.approx((1.5e-9, 3.5e-9))
    assert ran[-1] == ("fit", 8, presets.FIT_SETTLE_S) and found.band == 8


def test_pump_retries_only_lighten_the_shunt(tmp_path):
    corner = spice.Corner("ss", 0.665, -40.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)
    text = presets.pump_deck(corner, 0.41332, 6, tmp_path / "pump.sp").read_text()
    for label, edits in presets.PUMP_RETRIES:
        assert all(old in text for old in edits), label
        for new in edits.values():
            shunt = float(new.split("=")[1])
            assert shunt > 1e9, label


@pytest.mark.parametrize("step", [0.0817, 0.05])
def test_band_scan_finds_the_nearest_band_with_two_candidate_runs(tmp_path, monkeypatch, step):
    print(f"band choice against the nearest of all 16 bands, {step} in ln f a band")

    def f_band(band):
        return 9.26e9 * math.exp(-step * band)

    def run_case(corner, folder, case, name):
        ran.append(name)
        return Point(case.band, case.code, f_band(case.band), 0.4, 2e-5), {}

    def fit_band(corner, folder, band, target, settle_s, trim=None):
        return fitted(band, target)

    monkeypatch.setattr(presets, "run_case", run_case)
    monkeypatch.setattr(presets, "fit_band", fit_band)
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)

    # Place targets on both sides of each band's frequency, and just past each midpoint
    targets = [f_band(band) * math.exp(shift * step) for band in range(1, 15)
               for shift in (-0.49, -0.2, 0.2, 0.49, 0.51)]
    for target in targets:
        ran = []
        ratio = target / presets.F_REF_HZ
        found = presets.measure(corner, tmp_path, ratio=ratio)
        nearest = min(range(16), key=lambda band: abs(math.log(f_band(band) / target)))
        assert found.band == nearest, f"{target / 1e9:.4f} GHz"
        assert len([name for name in ran if name.startswith("bands_fine_")]) == 2
