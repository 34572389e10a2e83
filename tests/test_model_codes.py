"""Model inputs per DAC code, the detector's knee and the edge timing sources."""

import math
from dataclasses import replace

import numpy as np
import pytest

from test_model_corner import TRIMS, corner
from weft import model


def points(conductance=(200.0, 300.0, 400.0), pump=(1.2, 1.0, 0.9), codes=(64, 460, 959),
           trims=(0, 5, 15)):
    """Code points whose pump ratio at each trim is pump times (1 + trim / 10)."""
    return tuple(model.CodePoint(code, g, trims, tuple(ratio * (1 + trim / 10) for trim in trims))
                 for code, g, ratio in zip(codes, conductance, pump))


def test_pole_follows_the_conductance():
    blocks = corner(code_points=points())
    assert model.pole_at_hz(blocks, 460) == pytest.approx(100e6, rel=1e-12)
    assert model.pole_at_hz(blocks, 64) == pytest.approx(100e6 * 200 / 300, rel=1e-12)
    assert model.pole_at_hz(blocks, 959) == pytest.approx(100e6 * 400 / 300, rel=1e-12)

    # Interpolate in ln between the points
    middle = model.pole_at_hz(blocks, 262)
    print(f"pole at code 262: {middle / 1e6:.3f} MHz")
    assert middle == pytest.approx(100e6 * math.sqrt(200 / 300), rel=1e-12)


def test_pump_ratio_moves_from_the_centre_value():
    blocks = corner(code_points=points())
    for trim in (0, 5, 15):
        centre = blocks.pump_ratio[trim]
        assert model.pump_ratio_at(blocks, 460, trim) == pytest.approx(centre, rel=1e-12)
        assert model.pump_ratio_at(blocks, 64, trim) == pytest.approx(1.2 * centre, rel=1e-12)
        assert model.pump_ratio_at(blocks, 959, trim) == pytest.approx(0.9 * centre, rel=1e-12)


def test_pump_ratio_at_an_unmeasured_trim_fails():
    blocks = corner(code_points=points())
    with pytest.raises(ValueError, match="no pump ratio at trim 7"):
        model.pump_ratio_at(blocks, 460, 7)


def test_without_code_points_the_centre_values_hold():
    blocks = corner()
    assert model.pole_at_hz(blocks, 64) == blocks.pole_hz
    assert model.pump_ratio_at(blocks, 959, 3) == blocks.pump_ratio[3]


def test_loop_params_take_the_code_and_the_knee():
    blocks = corner(code_points=points(), detector_knee_ps=60.0)
    plain = model.loop_params(corner(), 16, TRIMS, code=64)
    moved = model.loop_params(blocks, 16, TRIMS, code=64)
    print(f"code 64: g {plain.g:.4f} to {moved.g:.4f}, pole {plain.pole_hz / 1e6:.1f} to "
          f"{moved.pole_hz / 1e6:.1f} MHz")
    assert moved.g == pytest.approx(1.2 * plain.g, rel=1e-12)
    assert moved.pole_hz == pytest.approx(plain.pole_hz * 2 / 3, rel=1e-12)
    assert moved.detector_knee_ps == 60.0


def test_code_outside_the_points_fails():
    blocks = corner(code_points=points(codes=(100, 460, 900)))
    with pytest.raises(ValueError, match="outside the code points"):
        model.pole_at_hz(blocks, 64)
    with pytest.raises(ValueError, match="outside the code points"):
        model.pump_ratio_at(blocks, 959, 0)


@pytest.mark.parametrize("changes, message", [
    (dict(code_points=points(codes=(460, 64, 959))), "must rise"),
    (dict(code_points=points()[:1]), "at least two"),
    (dict(code_points=points(codes=(500, 600, 959))), "do not span"),
    (dict(code_points=("460",)), "CodePoint"),
    (dict(detector_knee_ps=-1.0), "detector_knee_ps"),
    (dict(detector_knee_ps=math.nan), "detector_knee_ps"),
    (dict(timing_noise=(model.Spectrum("reference", (1e3, 1e9), (1e-33, 1e-33)),)), "timing"),
    (dict(code_points=points()[:2] + points(codes=(64, 460, 959), trims=(0, 5, 14))[2:]),
     "same trims"),
])
def test_garbled_code_inputs_fail(changes, message):
    with pytest.raises(ValueError, match=message):
        corner(**changes)


@pytest.mark.parametrize("values, message", [
    (dict(conductance_us=0.0), "conductance"),
    (dict(pump_ratio=(1.0,)), "a pump ratio at each"),
    (dict(trims=(8, 3)), "must rise"),
    (dict(trims=(3, 16)), "not trim codes"),
    (dict(code=1024), "not a DAC code"),
])
def test_garbled_code_point_fails(values, message):
    good = dict(code=460, conductance_us=300.0, trims=(3, 8), pump_ratio=(1.0, 1.1))
    with pytest.raises(ValueError, match=message):
        model.CodePoint(**{**good, **values})


def test_code_points_and_timing_survive_plain_data():
    timing = (model.Spectrum("divider", (1e3, 1e9), (2e-33, 1e-33)),)
    blocks = corner(code_points=points(), detector_knee_ps=93.0, timing_noise=timing)
    data = model.blocks_to_dict(blocks)
    assert model.blocks_from_dict(data) == blocks
    del data["code_points"]
    with pytest.raises(ValueError, match="missing keys"):
        model.blocks_from_dict(data)


# Edge timing sources

def timing(name, density=1e-33):
    return model.Spectrum(name, (1e3, 1e10), (density, density))


def test_buffer_noise_reaches_the_output_unfiltered():
    blocks = corner(timing_noise=(timing("buffer"),))
    f_hz = np.array([1e5, 1e7])
    noise = model.output_noise(blocks, 16, TRIMS, f_hz)
    expected = (2 * math.pi * 16 * 312.5e6) ** 2 * 1e-33
    assert noise["buffer"] == pytest.approx([expected, expected], rel=1e-9)


def test_divider_noise_follows_the_closed_loop():
    blocks = corner(timing_noise=(timing("divider"),))
    params = model.loop_params(blocks, 16, TRIMS)
    f_hz = np.array([1e4, 1e8])
    noise = model.output_noise(blocks, 16, TRIMS, f_hz)["divider"]
    gain = noise / ((2 * math.pi * params.f_out_hz) ** 2 * 1e-33)
    print(f"divider gain {gain[0]:.3f} at 10 kHz and {gain[1]:.4f} at 100 MHz")
    assert gain[0] == pytest.approx(1.0, abs=0.02)
    assert gain[1] < 0.2
    assert gain == pytest.approx(np.abs(model.closed_loop(params, f_hz)) ** 2, rel=1e-9)


def test_detector_noise_is_high_passed_by_the_integral_path():
    # The integral path removes the proportional path's slow error, so the gain falls at low
    # offsets and tends to the proportional path's own response above the loop's bandwidth
    blocks = corner(timing_noise=(timing("detector"),))
    params = model.loop_params(blocks, 16, TRIMS)
    f_hz = np.array([1e3, 1e6, 1e8])
    gain = np.abs(model.detector_transfer(params, f_hz)) ** 2
    plain = np.abs(model.closed_loop(params, f_hz)) ** 2
    print(f"detector gain {gain}, closed loop {plain}")
    assert gain[0] < 0.01 * plain[0]
    assert np.all(gain < 4)
    assert gain[2] == pytest.approx(plain[2], rel=0.5)


def test_each_timing_source_is_printed_in_the_jitter():
    timing_noise = tuple(timing(name) for name in model.TIMING_SOURCES)
    blocks = corner(timing_noise=timing_noise)
    total, by_source = model.rj_ps(blocks, 16, TRIMS)
    print({name: round(value, 4) for name, value in by_source.items()})
    assert set(model.TIMING_SOURCES) <= set(by_source)
    without, _ = model.rj_ps(replace(blocks, timing_noise=()), 16, TRIMS)
    assert total ** 2 == pytest.approx(without ** 2 + sum(by_source[name] ** 2
                                                          for name in model.TIMING_SOURCES),
                                       rel=1e-6)

    # Check the buffer's share: white 1e-33 s^2/Hz over 100 kHz to 100 MHz
    assert by_source["buffer"] == pytest.approx(math.sqrt(1e-33 * (1e8 - 1e5)) * 1e12, rel=1e-3)


def test_unknown_timing_path_fails():
    params = model.loop_params(corner(), 16, TRIMS)
    with pytest.raises(ValueError, match="no path"):
        model.timing_gain(params, "reference", [1e6])
