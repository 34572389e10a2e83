"""Model of one corner from its measured blocks."""

import ast
import json
import math
import subprocess
import sys
from dataclasses import fields, replace
from pathlib import Path

import numpy as np
import pytest

from weft import model

F_REF_HZ = 312.5e6
CODES = (0, 64, 460, 959, 1023)
LNF_PER_CODE = math.log(1.13) / 460
ALPHA = 1.16


def band_curve(band, f_centre_hz, slope=ALPHA, codes=CODES):
    """A band with ln f linear in code and d ln f / d ln I_ctl = slope."""
    return model.BandCurve(
        band, codes,
        tuple(f_centre_hz * math.exp(LNF_PER_CODE * (code - 460)) for code in codes),
        tuple(100.0 * math.exp(LNF_PER_CODE * (code - 460) / slope) for code in codes))


def white(name, density, carrier_hz=0.0):
    return model.Spectrum(name, (1e3, 1e9), (density, density), carrier_hz)


def ring_1_over_f2(l_dbc_at_1mhz, carrier_hz):
    """Ring phase noise S_phi = 2 L, falling as 1/f^2 through L(1 MHz)."""
    s_phi = 2 * 10 ** (l_dbc_at_1mhz / 10)
    return model.Spectrum("ring", (1e3, 1e9), (s_phi * 1e6, s_phi * 1e-6), carrier_hz)


def corner(**changes):
    """Band 10 runs at 5 GHz at the centre code, and the bands step by 4.5% in ln f."""
    values = dict(
        corner="tt",
        bands=tuple(band_curve(band, 5e9 * math.exp(-0.045 * (band - 10)))
                    for band in range(16)),
        pump_ratio=tuple(0.25 * (0.5 + trim / 10) for trim in range(16)),
        detector_slope=1.0,
        pole_hz=100e6,
        vctl_noise=(white("pump", 1e-24),),
        ring_noise=(ring_1_over_f2(-110, 5e9),),
        flop_sigma_ps=2.0,
    )
    values.update(changes)
    return model.CornerBlocks(**values)


TRIMS = (5,) * 16


# Band, code and gain

def test_search_band_in_both_orders():
    blocks = corner()
    for ratio, band in ((16, 10), (13, 15), (24, 1), (20, 5)):
        found = model.search_band(blocks, ratio)
        turned = model.search_band(replace(blocks, bands=blocks.bands[::-1]), ratio)
        print(f"ratio {ratio}: band {found}, reversed tuple {turned}")
        assert found == turned == band

    # Run the bands the other way, fastest last
    rising = corner(bands=tuple(band_curve(band, 4e9 * math.exp(0.045 * band))
                                for band in range(16)))
    assert model.search_band(rising, 16) == 5
    assert model.search_band(replace(rising, bands=rising.bands[::-1]), 16) == 5


def test_search_band_is_nearest_in_ln_f():
    # Put 5 GHz nearer 4.1 GHz in f and nearer 6 GHz in ln f
    far = [band_curve(band, 12e9 * (1 + 0.1 * band)) for band in range(16) if band not in (3, 4)]
    blocks = corner(bands=(*far, band_curve(3, 4.1e9), band_curve(4, 6.0e9)))
    assert model.search_band(blocks, 16) == 4
    blocks = corner(bands=(*far, band_curve(3, 4.1e9), band_curve(4, 6.2e9)))
    assert model.search_band(blocks, 16) == 3


def test_lock_code_and_local_slopes():
    blocks = corner()
    for ratio, band in ((16, 10), (17, 9)):
        f_centre = 5e9 * math.exp(-0.045 * (band - 10))
        expected = 460 + math.log(ratio * F_REF_HZ / f_centre) / LNF_PER_CODE
        code = model.lock_code(blocks, band, ratio)
        print(f"ratio {ratio} band {band}: lock code {code:.3f}, expected {expected:.3f}")
        assert code == pytest.approx(expected, abs=1e-6)
    assert model.alpha(blocks, 10, 300.0) == pytest.approx(ALPHA, rel=1e-9)
    assert model.lnf_per_lsb(blocks, 10, 700.0) == pytest.approx(LNF_PER_CODE, rel=1e-9)
    assert model.loop_gain(blocks, 10, 460.0, 5) == pytest.approx(ALPHA * 0.25)
    assert model.loop_gain(blocks, 10, 460.0, 15) == pytest.approx(ALPHA * 0.5)

    # Fail a ratio the band cannot reach and a code outside the curve
    with pytest.raises(ValueError):
        model.lock_code(blocks, 10, 20)
    short = corner(bands=(*blocks.bands[:10], band_curve(10, 5e9, codes=(300, 460, 600)),
                          *blocks.bands[11:]))
    with pytest.raises(ValueError):
        model.alpha(short, 10, 64)


def test_trim_table_follows_alpha_per_band():
    slopes = [0.9 + 0.03 * band for band in range(16)]
    blocks = corner(bands=tuple(band_curve(band, 5e9 * math.exp(-0.045 * (band - 10)), slope)
                                for band, slope in enumerate(slopes)))
    table = model.trim_table(blocks, g_target=0.29)
    expected = tuple(int(np.argmin([abs(slope * ratio - 0.29) for ratio in blocks.pump_ratio]))
                     for slope in slopes)
    print(f"trim table {table}")
    assert table == dict(enumerate(expected))
    assert table[0] > table[15]
    assert model.trim_table(corner()) == dict.fromkeys(range(16), 5)


def test_a_band_at_the_centre_code_alone():
    blocks = corner()
    alone = model.BandCurve(band=2, codes=(460,), f_hz=(7.2e9,), ictl_ua=(20.0,))
    partial = corner(bands=(*blocks.bands[:2], alone, *blocks.bands[3:]))

    # Search over it, but give it no slope and no trim
    assert alone.f_at_hz(460) == 7.2e9
    assert model.search_band(partial, 23) == 2
    with pytest.raises(ValueError):
        model.alpha(partial, 2, 460)
    with pytest.raises(ValueError):
        alone.f_at_hz(470)
    table = model.trim_table(partial)
    assert sorted(table) == [band for band in range(16) if band != 2]

    # Refuse two codes or none
    with pytest.raises(ValueError):
        model.BandCurve(band=2, codes=(64, 460), f_hz=(6e9, 7e9), ictl_ua=(15.0, 20.0))
    with pytest.raises(ValueError):
        model.BandCurve(band=2, codes=(), f_hz=(), ictl_ua=())


# Ratio sweep and limit cycle

def test_sweep_ratios_at_lock_and_end_codes():
    blocks = corner()
    cases = model.sweep_ratios(blocks, TRIMS)
    assert len(cases) == 36
    assert [case["ratio"] for case in cases[:6]] == [13, 13, 13, 14, 14, 14]
    assert [case["code"] for case in cases[1:3]] == [64.0, 959.0]
    assert {case["band"] for case in cases if case["ratio"] == 16} == {10}

    # Compare one case with the loop built by hand
    params = model.LoopParams(g=ALPHA * 0.25, pole_hz=100e6, sigma_ps=2.0,
                              lsb_ps=LNF_PER_CODE / F_REF_HZ * 1e12)
    case = cases[1]
    print(f"ratio 13 at code 64: g {case['g']:.4f}, {case['bw_mhz']:.2f} MHz, "
          f"{case['peaking_db']:.2f} dB")
    assert case["g"] == pytest.approx(0.29)
    assert case["bw_mhz"] == pytest.approx(model.bandwidth_mhz(params), rel=1e-6)
    assert case["peaking_db"] == pytest.approx(model.peaking_db(params), rel=1e-6)
    assert 17 < case["bw_mhz"] < 19


def test_limit_cycle_scales_with_the_largest_dac_step():
    single = corner(flop_sigma_ps=1.0)
    swing_ps, swing_lsb = model.limit_cycle(single, 16, TRIMS)
    double_ps, double_lsb = model.limit_cycle(replace(single, dac_step_lsb=2.0), 16, TRIMS)
    print(f"limit cycle {swing_ps:.2f} ps over {swing_lsb} codes, "
          f"{double_ps:.2f} ps at a 2 LSB step")
    assert swing_ps == pytest.approx(model.limit_cycle_ps(model.loop_params(single, 16, TRIMS)))
    assert double_ps == pytest.approx(2 * swing_ps, rel=1e-9)
    assert swing_ps < 4 and swing_lsb <= 2


# Noise and jitter

def test_white_vctl_current_noise_against_closed_form():
    # Place the pole and the integral zero far from the band so that the loop is first order
    g = 0.36
    blocks = corner(pump_ratio=(g / ALPHA,) * 16, pole_hz=1e12, flop_sigma_ps=50.0)
    total_ps, by_source = model.rj_ps(blocks, 16, TRIMS)

    # Work S_phi = K^2 S_i / (f^2 + f_bw^2) by hand, with K = alpha f / I_ctl
    k_hz_per_a = ALPHA * 5e9 / 100e-6
    bw_hz = -math.log(1 - g) * F_REF_HZ / (2 * math.pi)
    power = (k_hz_per_a ** 2 * 1e-24 / bw_hz
             * (math.atan(1e8 / bw_hz) - math.atan(1e5 / bw_hz)))
    expected_ps = math.sqrt(power) / (2 * math.pi * 5e9) * 1e12
    print(f"pump noise {by_source['pump']:.4f} ps against {expected_ps:.4f} ps by hand")
    assert expected_ps == pytest.approx(0.4551, rel=1e-3)
    assert by_source["pump"] == pytest.approx(expected_ps, rel=0.03)

    # Check the density scales the jitter as its square root
    louder = replace(blocks, vctl_noise=(white("pump", 4e-24),))
    assert model.rj_ps(louder, 16, TRIMS)[1]["pump"] == pytest.approx(2 * by_source["pump"])


def test_ring_phase_noise_against_closed_form():
    g = 0.36
    blocks = corner(pump_ratio=(g / ALPHA,) * 16, pole_hz=1e12, flop_sigma_ps=50.0)
    _, by_source = model.rj_ps(blocks, 16, TRIMS)

    # Work 2 L(1 MHz) (1 MHz)^2 / (f^2 + f_bw^2) by hand
    bw_hz = -math.log(1 - g) * F_REF_HZ / (2 * math.pi)
    power = (2 * 1e-11 * 1e12 / bw_hz
             * (math.atan(1e8 / bw_hz) - math.atan(1e5 / bw_hz)))
    expected_ps = math.sqrt(power) / (2 * math.pi * 5e9) * 1e12
    print(f"ring noise {by_source['ring'] * 1e3:.2f} fs against {expected_ps * 1e3:.2f} fs")
    assert expected_ps == pytest.approx(0.03508, rel=1e-3)
    assert by_source["ring"] == pytest.approx(expected_ps, rel=0.03)

    # Scale a measurement at half the carrier, 6 dB quieter, to the same figure
    halved = replace(blocks, ring_noise=(ring_1_over_f2(-110 - 20 * math.log10(2), 2.5e9),
                                         ring_1_over_f2(-90, 20e9)))
    assert model.rj_ps(halved, 16, TRIMS)[1]["ring"] == pytest.approx(by_source["ring"],
                                                                      rel=1e-9)


def test_jitter_by_source_adds_in_power():
    blocks = corner(vctl_noise=(white("pump", 1e-24), white("dac", 3e-24), white("bias", 5e-25)),
                    ring_noise=(ring_1_over_f2(-95, 5e9),), flop_sigma_ps=1.5)
    total_ps, by_source = model.rj_ps(blocks, 16, TRIMS)
    print(", ".join(f"{name} {value:.3f} ps" for name, value in by_source.items())
          + f", total {total_ps:.3f} ps")
    assert set(by_source) == {"pump", "dac", "bias", "ring", "flop"}
    assert total_ps == pytest.approx(math.sqrt(sum(v ** 2 for v in by_source.values())),
                                     rel=1e-9)
    assert by_source["dac"] == pytest.approx(math.sqrt(3) * by_source["pump"])
    assert min(by_source.values()) > 0

    # Check the spectra sum to the total at every frequency
    f_hz = np.geomspace(1e5, 1e8, 31)
    noise = model.output_noise(blocks, 16, TRIMS, f_hz)
    parts = sum(density for name, density in noise.items() if name != "total")
    assert noise["total"] == pytest.approx(parts, rel=1e-12)


def test_noise_outside_the_measured_grid_fails():
    narrow = corner(vctl_noise=(model.Spectrum("pump", (1e6, 1e9), (1e-24, 1e-24)),))
    with pytest.raises(ValueError):
        model.rj_ps(narrow, 16, TRIMS)
    with pytest.raises(ValueError):
        model.rj_ps(corner(), 16, TRIMS, f_lo=1e8, f_hi=1e5)


# Garbled blocks

def test_garbled_blocks_fail():
    good = corner()
    garbled = {
        "empty bands": dict(bands=()),
        "band given twice": dict(bands=(*good.bands, good.bands[3])),
        "trim table of 15": dict(pump_ratio=good.pump_ratio[:15]),
        "negative pump ratio": dict(pump_ratio=(-0.25,) * 16),
        "no pole": dict(pole_hz=0.0),
        "no flop noise": dict(flop_sigma_ps=0.0),
        "NaN slope": dict(detector_slope=math.nan),
        "no vctl noise": dict(vctl_noise=()),
        "vctl source named ring": dict(vctl_noise=(white("ring", 1e-24),)),
        "ring noise without carrier": dict(ring_noise=(white("ring", 1e-12),)),
        "latency of zero": dict(latency_cycles=0),
    }
    for label, change in garbled.items():
        with pytest.raises(ValueError):
            replace(good, **change)
        print(f"{label}: raised")

    # Garble the curves and spectra themselves
    with pytest.raises(ValueError):
        model.BandCurve(3, (0, 460, 400), (4e9, 5e9, 5.1e9), (90, 100, 110))
    with pytest.raises(ValueError):
        model.BandCurve(3, (0, 460, 900), (4e9, 5e9, 4.9e9), (90, 100, 110))
    with pytest.raises(ValueError):
        model.BandCurve(3, (0, 460), (4e9, 5e9), (90, 100))
    with pytest.raises(ValueError):
        model.BandCurve(16, (0, 460, 900), (4e9, 5e9, 6e9), (90, 100, 110))
    with pytest.raises(ValueError):
        model.Spectrum("pump", (1e3, 1e9), (1e-24, -1e-24))
    with pytest.raises(ValueError):
        model.Spectrum("pump", (1e9, 1e3), (1e-24, 1e-24))

    # Fail a missing band and a trim list of the wrong length
    with pytest.raises(ValueError):
        model.search_band(replace(good, bands=good.bands[1:]), 16)
    with pytest.raises(ValueError):
        model.sweep_ratios(good, (5,) * 15)
    with pytest.raises(ValueError):
        model.rj_ps(good, 16, (5,) * 15 + (16,))


# Plain data

def mixed_corner():
    """A corner with a band at the centre code alone, two ring carriers and unequal fields."""
    bands = (model.BandCurve(0, (460,), (9.3e9,), (23.4,)),
             *(band_curve(band, 5e9 * math.exp(-0.045 * (band - 10))) for band in range(1, 16)))
    return corner(bands=bands, vctl_noise=(white("pump", 1e-24), white("dac", 3e-24)),
                  ring_noise=(ring_1_over_f2(-110, 4.0625e9), ring_1_over_f2(-104, 7.5e9)),
                  dac_step_lsb=1.0625, latency_cycles=3, centre_code=461)


def test_blocks_round_trip_through_json():
    blocks = mixed_corner()
    data = model.blocks_to_dict(blocks)
    text = json.dumps(data, allow_nan=False)
    back = model.blocks_from_dict(json.loads(text))
    print(f"{len(text)} characters of JSON, keys {sorted(data)}")
    assert back == blocks
    assert sorted(data) == sorted(field.name for field in fields(model.CornerBlocks))
    assert data["bands"][0] == {"band": 0, "codes": [460.0], "f_hz": [9.3e9], "ictl_ua": [23.4]}
    assert data["ring_noise"][1]["carrier_hz"] == 7.5e9
    assert data["latency_cycles"] == 3 and data["centre_code"] == 461

    # Keep numpy scalars out of the plain dict
    numpy_blocks = replace(blocks, pole_hz=np.float64(1.01e8))
    assert type(model.blocks_to_dict(numpy_blocks)["pole_hz"]) is float


def test_blocks_from_a_garbled_dict_fail():
    good = model.blocks_to_dict(mixed_corner())

    def changed(edit):
        data = json.loads(json.dumps(good))
        edit(data)
        return data

    garbled = {
        "missing pole": lambda d: d.pop("pole_hz"),
        "unknown key": lambda d: d.update(pole_mhz=100.0),
        "missing curve key": lambda d: d["bands"][3].pop("ictl_ua"),
        "unknown spectrum key": lambda d: d["vctl_noise"][0].update(unit="A2/Hz"),
        "number as text": lambda d: d.update(pole_hz="1e8"),
        "garbled number": lambda d: d["bands"][5]["f_hz"].__setitem__(1, "5.0e9x"),
        "bool as number": lambda d: d.update(detector_slope=True),
        "NaN density": lambda d: d["vctl_noise"][1]["density"].__setitem__(0, math.nan),
        "infinite carrier": lambda d: d["ring_noise"][0].update(carrier_hz=math.inf),
        "fractional band": lambda d: d["bands"][2].update(band=2.5),
        "fractional latency": lambda d: d.update(latency_cycles=2.5),
        "corner as number": lambda d: d.update(corner=1),
        "bands as mapping": lambda d: d.update(bands={"0": d["bands"][0]}),
        "curve as list": lambda d: d["bands"].__setitem__(0, [0, [460.0]]),
        "pump ratio of 15": lambda d: d["pump_ratio"].pop(),
        "falling codes": lambda d: d["bands"][4]["codes"].reverse(),
    }
    for label, edit in garbled.items():
        with pytest.raises(ValueError):
            model.blocks_from_dict(changed(edit))
        print(f"{label}: raised")
    with pytest.raises(ValueError):
        model.blocks_from_dict([good])


# Packaging

def test_package_imports_only_numpy_scipy_and_control():
    allowed = {"math", "dataclasses", "numpy", "scipy", "control"}
    package = Path(model.__file__).parent
    for source in sorted(package.glob("*.py")):
        for node in ast.walk(ast.parse(source.read_text())):
            if isinstance(node, ast.Import):
                names = [alias.name for alias in node.names]
            elif isinstance(node, ast.ImportFrom) and node.level == 0:
                names = [node.module]
            else:
                continue
            outside = {name.split(".")[0] for name in names} - allowed
            assert not outside, f"{source.name} imports {outside}"
        print(f"{source.name}: imports within {sorted(allowed)}")

    # Check a fresh interpreter loads no other part of weft with the model
    loaded = subprocess.run(
        [sys.executable, "-c", "import sys, weft.model; print(' '.join(sorted(sys.modules)))"],
        capture_output=True, text=True, check=True, cwd=package.parent.parent).stdout.split()
    others = [name for name in loaded if name.startswith("weft.")
              and not name.startswith("weft.model")]
    assert not others
