"""Measured blocks of one corner."""

import math
from dataclasses import dataclass, fields

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

BANDS = 16
TRIMS = 16
DAC_CODES = 1024
TIMING_SOURCES = ("divider", "detector", "buffer")
RESERVED_NAMES = ("ring", "flop", "total") + TIMING_SOURCES


def finite_tuple(values, name, positive=True):
    """Values as a tuple of floats, each finite and, by default, positive."""
    try:
        numbers = tuple(float(value) for value in values)
    except (TypeError, ValueError) as error:
        raise ValueError(f"{name} must be a sequence of numbers") from error
    for value in numbers:
        if not math.isfinite(value) or (positive and not value > 0):
            raise ValueError(f"{name} holds {value}, which is not a positive finite number")
    return numbers


def check_rising(values, name):
    if np.any(np.diff(values) <= 0):
        raise ValueError(f"{name} must rise strictly: {values}")


@dataclass(frozen=True)
class BandCurve:
    """One band of the ring with the vctl pole settled and real loads.

    codes are the DAC codes measured, ascending, f_hz the ring frequency at
    each and ictl_ua the summed control current (base plus DAC). A band that
    the loop never uses may hold the centre code alone, which serves the band
    search but gives no slope.
    """

    band: int
    codes: tuple
    f_hz: tuple
    ictl_ua: tuple

    def __post_init__(self):
        if int(self.band) != self.band or not 0 <= self.band < BANDS:
            raise ValueError(f"band {self.band} is not a band from 0 to {BANDS - 1}")
        codes = finite_tuple(self.codes, f"band {self.band} codes", positive=False)
        f_hz = finite_tuple(self.f_hz, f"band {self.band} f_hz")
        ictl_ua = finite_tuple(self.ictl_ua, f"band {self.band} ictl_ua")
        if len(codes) in (0, 2) or not len(codes) == len(f_hz) == len(ictl_ua):
            raise ValueError(f"band {self.band} needs one code or at least 3, each with f_hz "
                             f"and ictl_ua ({len(codes)}, {len(f_hz)}, {len(ictl_ua)})")
        if codes[0] < 0 or codes[-1] > DAC_CODES - 1:
            raise ValueError(f"band {self.band} codes lie outside 0 to {DAC_CODES - 1}")
        check_rising(codes, f"band {self.band} codes")
        check_rising(f_hz, f"band {self.band} f_hz over code")
        check_rising(ictl_ua, f"band {self.band} ictl_ua over code")
        object.__setattr__(self, "codes", codes)
        object.__setattr__(self, "f_hz", f_hz)
        object.__setattr__(self, "ictl_ua", ictl_ua)

    def check_code(self, code):
        if not self.codes[0] <= code <= self.codes[-1]:
            raise ValueError(f"code {code} lies outside the codes measured on band "
                             f"{self.band} ({self.codes[0]:g} to {self.codes[-1]:g})")

    def sloped(self):
        """True when the band was measured at enough codes for a slope."""
        return len(self.codes) >= 3

    def check_sloped(self):
        if not self.sloped():
            raise ValueError(f"band {self.band} was measured at code {self.codes[0]:g} "
                             "alone and gives no curve over code")

    def ln_f(self):
        """ln f over code, a monotone cubic through the measured points."""
        self.check_sloped()
        return PchipInterpolator(self.codes, np.log(self.f_hz))

    def ln_ictl(self):
        self.check_sloped()
        return PchipInterpolator(self.codes, np.log(self.ictl_ua))

    def f_at_hz(self, code):
        self.check_code(code)
        if not self.sloped():
            return self.f_hz[0]
        return float(np.exp(self.ln_f()(code)))

    def ictl_at_ua(self, code):
        self.check_code(code)
        if not self.sloped():
            return self.ictl_ua[0]
        return float(np.exp(self.ln_ictl()(code)))


@dataclass(frozen=True)
class Spectrum:
    """One-sided spectral density of one source on a frequency grid.

    density is in A^2/Hz for a current noise into vctl and in rad^2/Hz for the
    ring's free-running phase noise, which also gives the carrier it was
    measured at.
    """

    name: str
    f_hz: tuple
    density: tuple
    carrier_hz: float = 0.0

    def __post_init__(self):
        if not isinstance(self.name, str) or not self.name:
            raise ValueError(f"a spectrum needs a source name, not {self.name!r}")
        f_hz = finite_tuple(self.f_hz, f"{self.name} f_hz")
        density = finite_tuple(self.density, f"{self.name} density")
        if len(f_hz) < 2 or len(f_hz) != len(density):
            raise ValueError(f"{self.name} needs at least 2 frequencies, each with a density")
        check_rising(f_hz, f"{self.name} f_hz")
        if not math.isfinite(self.carrier_hz) or self.carrier_hz < 0:
            raise ValueError(f"{self.name} carrier_hz {self.carrier_hz} is not a frequency")
        object.__setattr__(self, "f_hz", f_hz)
        object.__setattr__(self, "density", density)

    def at(self, f_hz):
        """Density at f_hz, interpolated in log-log, never extrapolated."""
        f_hz = np.asarray(f_hz, dtype=float)
        if np.min(f_hz) < self.f_hz[0] * (1 - 1e-9) or np.max(f_hz) > self.f_hz[-1] * (1 + 1e-9):
            raise ValueError(f"{self.name} was measured from {self.f_hz[0]:g} to "
                             f"{self.f_hz[-1]:g} Hz, not over {np.min(f_hz):g} to "
                             f"{np.max(f_hz):g} Hz")
        return np.exp(np.interp(np.log(f_hz), np.log(self.f_hz), np.log(self.density)))


@dataclass(frozen=True)
class CodePoint:
    """The control node's operating point at one DAC code.

    conductance_us is the small-signal conductance of vctl on the ring's diode,
    and pump_ratio is I_cp / I_ctl at each of trims with vctl at this code's
    level.
    """

    code: float
    conductance_us: float
    trims: tuple
    pump_ratio: tuple

    def __post_init__(self):
        if not math.isfinite(self.code) or not 0 <= self.code <= DAC_CODES - 1:
            raise ValueError(f"code point {self.code} is not a DAC code")
        conductance, = finite_tuple([self.conductance_us], f"code {self.code} conductance_us")
        pump_ratio = finite_tuple(self.pump_ratio, f"code {self.code} pump_ratio")
        trims = tuple(self.trims)
        if not trims or any(isinstance(trim, bool) or int(trim) != trim
                            or not 0 <= trim < TRIMS for trim in trims):
            raise ValueError(f"code {self.code} trims {trims} are not trim codes")
        trims = tuple(int(trim) for trim in trims)
        check_rising(trims, f"code {self.code} trims")
        if len(pump_ratio) != len(trims):
            raise ValueError(f"code {self.code} needs a pump ratio at each of its {len(trims)} "
                             f"trims, not {len(pump_ratio)}")
        object.__setattr__(self, "code", float(self.code))
        object.__setattr__(self, "trims", trims)
        object.__setattr__(self, "conductance_us", conductance)
        object.__setattr__(self, "pump_ratio", pump_ratio)


@dataclass(frozen=True)
class CornerBlocks:
    """Block measurements of one corner, as the model takes them.

    bands holds a BandCurve for every band measured, with f at centre_code
    for all 16 and the other codes for the bands used. pump_ratio is
    I_cp / I_ctl at trim codes 0 to 15, detector_slope the pump's charge slope
    near the locked offset as a share of its large-signal value, and pole_hz
    the vctl pole measured with the ring oscillating. vctl_noise holds one
    Spectrum of current noise into vctl for each source and ring_noise one of
    free-running phase noise for each carrier measured. dac_step_lsb is the
    largest DAC step at the codes used, in nominal LSB.

    flop_sigma_ps is the rms timing noise at the flop's input. It sets
    K_bb = sqrt(2/pi) / sigma_t, and so the integral zero, as well as the
    flop's own share of the output noise.

    pole_hz and pump_ratio are the values at centre_code. code_points carry
    operating points over the codes that the loop uses, and the model moves the
    pole with the conductance of vctl and the pump ratio with its own change
    from centre_code. Without code points both stay at their centre values.
    detector_knee_ps is the phase error at which the detector's charge leaves
    its small-error slope. timing_noise holds the edge timing noise (s^2/Hz)
    of the divider, the detector and the output buffer, named after them.
    """

    corner: str
    bands: tuple
    pump_ratio: tuple
    detector_slope: float
    pole_hz: float
    vctl_noise: tuple
    ring_noise: tuple
    flop_sigma_ps: float
    dac_step_lsb: float = 1.0
    latency_cycles: int = 2
    f_ref_hz: float = 312.5e6
    centre_code: int = 460
    detector_knee_ps: float = 25.0
    code_points: tuple = ()
    timing_noise: tuple = ()

    def __post_init__(self):
        if not isinstance(self.corner, str) or not self.corner:
            raise ValueError(f"corner {self.corner!r} needs a name")

        # Check the bands
        bands = tuple(self.bands)
        if not bands or not all(isinstance(curve, BandCurve) for curve in bands):
            raise ValueError(f"{self.corner}: bands must hold at least one BandCurve")
        numbers = [curve.band for curve in bands]
        if len(set(numbers)) != len(numbers):
            raise ValueError(f"{self.corner}: a band is given twice in {numbers}")
        object.__setattr__(self, "bands", bands)

        # Check the pump and the loop
        pump_ratio = finite_tuple(self.pump_ratio, f"{self.corner} pump_ratio")
        if len(pump_ratio) != TRIMS:
            raise ValueError(f"{self.corner}: pump_ratio needs {TRIMS} values, not "
                             f"{len(pump_ratio)}")
        object.__setattr__(self, "pump_ratio", pump_ratio)
        for name in ("detector_slope", "pole_hz", "flop_sigma_ps", "dac_step_lsb", "f_ref_hz"):
            value = getattr(self, name)
            try:
                good = math.isfinite(value) and value > 0
            except TypeError:
                good = False
            if not good:
                raise ValueError(f"{self.corner}: {name} {value!r} must be positive and finite")
        if int(self.latency_cycles) != self.latency_cycles or self.latency_cycles < 1:
            raise ValueError(f"{self.corner}: latency_cycles {self.latency_cycles} must be a "
                             "whole number >= 1")
        if not 0 <= self.centre_code < DAC_CODES:
            raise ValueError(f"{self.corner}: centre_code {self.centre_code} is not a DAC code")

        # Check the noise sources
        vctl_noise = tuple(self.vctl_noise)
        ring_noise = tuple(self.ring_noise)
        if not vctl_noise or not all(isinstance(item, Spectrum) for item in vctl_noise):
            raise ValueError(f"{self.corner}: vctl_noise must hold at least one Spectrum")
        if not ring_noise or not all(isinstance(item, Spectrum) for item in ring_noise):
            raise ValueError(f"{self.corner}: ring_noise must hold at least one Spectrum")
        names = [item.name for item in vctl_noise]
        if len(set(names)) != len(names) or set(names) & set(RESERVED_NAMES):
            raise ValueError(f"{self.corner}: vctl sources {names} must be unique and not "
                             f"named {RESERVED_NAMES}")
        for item in ring_noise:
            if not item.carrier_hz > 0:
                raise ValueError(f"{self.corner}: ring noise {item.name} has no carrier")
        object.__setattr__(self, "vctl_noise", vctl_noise)
        object.__setattr__(self, "ring_noise", ring_noise)

        # Check the detector's knee and the code points
        knee = self.detector_knee_ps
        if isinstance(knee, bool) or not isinstance(knee, (int, float)) \
                or not math.isfinite(knee) or knee < 0:
            raise ValueError(f"{self.corner}: detector_knee_ps {knee!r} must be a finite "
                             "number, not negative")
        points = tuple(self.code_points)
        if not all(isinstance(point, CodePoint) for point in points):
            raise ValueError(f"{self.corner}: code_points must hold CodePoint items")
        if points:
            codes = [point.code for point in points]
            if len(points) < 2:
                raise ValueError(f"{self.corner}: code points need at least two codes")
            check_rising(codes, f"{self.corner} code point codes")
            if len({point.trims for point in points}) != 1:
                raise ValueError(f"{self.corner}: every code point needs the same trims")
            if not codes[0] <= self.centre_code <= codes[-1]:
                raise ValueError(f"{self.corner}: the code points {codes[0]:g} to "
                                 f"{codes[-1]:g} do not span centre_code {self.centre_code}")
        object.__setattr__(self, "code_points", points)

        # Check the edge timing noise
        timing_noise = tuple(self.timing_noise)
        if not all(isinstance(item, Spectrum) for item in timing_noise):
            raise ValueError(f"{self.corner}: timing_noise must hold Spectrum items")
        names = [item.name for item in timing_noise]
        if len(set(names)) != len(names) or not set(names) <= set(TIMING_SOURCES):
            raise ValueError(f"{self.corner}: timing sources {names} must be unique and among "
                             f"{TIMING_SOURCES}")
        object.__setattr__(self, "timing_noise", timing_noise)

    def curve(self, band):
        for item in self.bands:
            if item.band == band:
                return item
        raise ValueError(f"{self.corner}: band {band} was not measured")


def target_hz(blocks, ratio):
    if int(ratio) != ratio or ratio < 1:
        raise ValueError(f"ratio {ratio} must be a positive integer")
    return ratio * blocks.f_ref_hz


def check_trims(trims):
    trims = tuple(trims)
    if len(trims) != BANDS or any(int(trim) != trim or not 0 <= trim < TRIMS for trim in trims):
        raise ValueError(f"trims must hold {BANDS} trim codes from 0 to {TRIMS - 1}: {trims}")
    return tuple(int(trim) for trim in trims)


# Band and code

def search_band(blocks, ratio):
    """Band whose f at centre_code lies nearest N f_ref in ln f."""
    missing = sorted(set(range(BANDS)) - {curve.band for curve in blocks.bands})
    if missing:
        raise ValueError(f"{blocks.corner}: the search needs every band, and {missing} "
                         "were not measured")
    ln_target = math.log(target_hz(blocks, ratio))
    distance = {curve.band: abs(math.log(curve.f_at_hz(blocks.centre_code)) - ln_target)
                for curve in blocks.bands}
    return min(sorted(distance), key=distance.get)


def lock_code(blocks, band, ratio):
    """DAC code at which the band runs at N f_ref, on ln f interpolated over code."""
    curve = blocks.curve(band)
    ln_f = curve.ln_f()
    ln_target = math.log(target_hz(blocks, ratio))
    low, high = curve.codes[0], curve.codes[-1]
    if not ln_f(low) <= ln_target <= ln_f(high):
        raise ValueError(f"{blocks.corner}: band {band} spans {curve.f_hz[0] / 1e9:.3f} to "
                         f"{curve.f_hz[-1] / 1e9:.3f} GHz over the codes measured and cannot "
                         f"reach {math.exp(ln_target) / 1e9:.4f} GHz")
    return float(brentq(lambda code: ln_f(code) - ln_target, low, high, xtol=1e-9))


def alpha(blocks, band, code):
    """Ring gain d ln f / d ln I_ctl, local slope."""
    curve = blocks.curve(band)
    curve.check_code(code)
    return float(curve.ln_f().derivative()(code) / curve.ln_ictl().derivative()(code))


def lnf_per_lsb(blocks, band, code):
    """DAC gain d ln f / d code, local slope."""
    curve = blocks.curve(band)
    curve.check_code(code)
    return float(curve.ln_f().derivative()(code))


# Loop gain and trim

def loop_gain(blocks, band, code, trim):
    """Large-signal proportional gain g = alpha I_cp / I_ctl."""
    if int(trim) != trim or not 0 <= trim < TRIMS:
        raise ValueError(f"trim {trim} is not a trim code from 0 to {TRIMS - 1}")
    return alpha(blocks, band, code) * pump_ratio_at(blocks, code, trim)


# Values over code

def code_point_at(blocks, code, values):
    """A code point quantity at a code, interpolated in ln over the codes measured."""
    codes = [point.code for point in blocks.code_points]
    if not codes[0] <= code <= codes[-1]:
        raise ValueError(f"{blocks.corner}: code {code:g} lies outside the code points "
                         f"{codes[0]:g} to {codes[-1]:g}")
    return float(np.exp(np.interp(code, codes, np.log(values))))


def pole_at_hz(blocks, code):
    """vctl pole at a code, f_p = G / (2 pi C), with C from the pole at centre_code."""
    if not blocks.code_points:
        return blocks.pole_hz
    conductance = [point.conductance_us for point in blocks.code_points]
    return blocks.pole_hz * (code_point_at(blocks, code, conductance)
                             / code_point_at(blocks, blocks.centre_code, conductance))


def pump_ratio_at(blocks, code, trim):
    """I_cp / I_ctl at a code and trim, the centre value moved as the code points move."""
    if int(trim) != trim or not 0 <= trim < TRIMS:
        raise ValueError(f"trim {trim} is not a trim code from 0 to {TRIMS - 1}")
    centre = blocks.pump_ratio[int(trim)]
    if not blocks.code_points:
        return centre
    if int(trim) not in blocks.code_points[0].trims:
        raise ValueError(f"{blocks.corner}: the code points hold no pump ratio at trim {trim}")
    column = blocks.code_points[0].trims.index(int(trim))
    ratios = [point.pump_ratio[column] for point in blocks.code_points]
    return centre * (code_point_at(blocks, code, ratios)
                     / code_point_at(blocks, blocks.centre_code, ratios))


def trim_table(blocks, g_target=0.29):
    """Trim code per band whose g at centre_code lies nearest g_target.

    Only the bands measured at several codes get a trim, as a dict by band.
    """
    if not 0 < g_target < 1:
        raise ValueError(f"g_target {g_target} must lie between 0 and 1")
    table = {}
    for curve in sorted(blocks.bands, key=lambda item: item.band):
        if not curve.sloped():
            continue
        slope = alpha(blocks, curve.band, blocks.centre_code)
        gains = [slope * ratio for ratio in blocks.pump_ratio]
        table[curve.band] = int(np.argmin([abs(g - g_target) for g in gains]))
    if not table:
        raise ValueError(f"{blocks.corner}: no band was measured at several codes")
    return table


# Plain data

CURVE_KEYS = ("band", "codes", "f_hz", "ictl_ua")
SPECTRUM_KEYS = ("name", "f_hz", "density", "carrier_hz")
POINT_KEYS = ("code", "conductance_us", "trims", "pump_ratio")
WHOLE_FIELDS = ("band", "latency_cycles", "centre_code")
TEXT_FIELDS = ("corner", "name")
SPECTRUM_FIELDS = ("vctl_noise", "ring_noise", "timing_noise")


def plain_number(value, whole=False):
    return int(value) if whole else float(value)


def curve_to_dict(curve):
    return {"band": int(curve.band), "codes": [float(code) for code in curve.codes],
            "f_hz": [float(f) for f in curve.f_hz], "ictl_ua": [float(i) for i in curve.ictl_ua]}


def spectrum_to_dict(spectrum):
    return {"name": spectrum.name, "f_hz": [float(f) for f in spectrum.f_hz],
            "density": [float(d) for d in spectrum.density],
            "carrier_hz": float(spectrum.carrier_hz)}


def point_to_dict(point):
    return {"code": float(point.code), "conductance_us": float(point.conductance_us),
            "trims": [int(trim) for trim in point.trims],
            "pump_ratio": [float(ratio) for ratio in point.pump_ratio]}


def blocks_to_dict(blocks):
    """A CornerBlocks as a dict of plain JSON types, every field by its name."""
    data = {}
    for field in fields(CornerBlocks):
        value = getattr(blocks, field.name)
        if field.name == "bands":
            data[field.name] = [curve_to_dict(curve) for curve in value]
        elif field.name in SPECTRUM_FIELDS:
            data[field.name] = [spectrum_to_dict(spectrum) for spectrum in value]
        elif field.name == "code_points":
            data[field.name] = [point_to_dict(point) for point in value]
        elif field.name == "pump_ratio":
            data[field.name] = [float(ratio) for ratio in value]
        elif field.name in TEXT_FIELDS:
            data[field.name] = str(value)
        else:
            data[field.name] = plain_number(value, field.name in WHOLE_FIELDS)
    return data


def checked_keys(data, keys, what):
    if not isinstance(data, dict):
        raise ValueError(f"{what} must be a mapping, not {type(data).__name__}")
    missing = sorted(set(keys) - set(data))
    unknown = sorted(set(data) - set(keys))
    if missing or unknown:
        raise ValueError(f"{what}: missing keys {missing}, unknown keys {unknown}")
    return data


def checked_value(value, key, what):
    """One scalar of a plain dict, of the type that its key needs."""
    if key in TEXT_FIELDS:
        if not isinstance(value, str):
            raise ValueError(f"{what}: {key} must be text, not {value!r}")
        return value
    # Refuse bool and text, which Python would otherwise read as numbers
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ValueError(f"{what}: {key} must be a number, not {value!r}")
    if not math.isfinite(value):
        raise ValueError(f"{what}: {key} is {value}, not a finite number")
    if key in WHOLE_FIELDS:
        if int(value) != value:
            raise ValueError(f"{what}: {key} must be a whole number, not {value!r}")
        return int(value)
    return float(value)


def checked_list(values, key, what):
    if not isinstance(values, list):
        raise ValueError(f"{what}: {key} must be a list, not {values!r}")
    return tuple(checked_value(value, f"{key}[{i}]", what) for i, value in enumerate(values))


def curve_from_dict(data, what):
    checked_keys(data, CURVE_KEYS, what)
    return BandCurve(checked_value(data["band"], "band", what),
                     *(checked_list(data[key], key, what) for key in CURVE_KEYS[1:]))


def spectrum_from_dict(data, what):
    checked_keys(data, SPECTRUM_KEYS, what)
    return Spectrum(checked_value(data["name"], "name", what),
                    checked_list(data["f_hz"], "f_hz", what),
                    checked_list(data["density"], "density", what),
                    checked_value(data["carrier_hz"], "carrier_hz", what))


def point_from_dict(data, what):
    checked_keys(data, POINT_KEYS, what)
    trims = checked_list(data["trims"], "trims", what)
    if any(int(trim) != trim for trim in trims):
        raise ValueError(f"{what}: trims must be whole numbers, not {trims}")
    return CodePoint(checked_value(data["code"], "code", what),
                     checked_value(data["conductance_us"], "conductance_us", what),
                     tuple(int(trim) for trim in trims),
                     checked_list(data["pump_ratio"], "pump_ratio", what))


def blocks_from_dict(data):
    """The CornerBlocks that blocks_to_dict gave.

    Raises ValueError on a missing or unknown key, a value of the wrong type or one that
    CornerBlocks refuses.
    """
    names = [field.name for field in fields(CornerBlocks)]
    checked_keys(data, names, "corner blocks")
    values = {}
    for name in names:
        value = data[name]
        if name == "bands":
            if not isinstance(value, list):
                raise ValueError(f"corner blocks: bands must be a list, not {value!r}")
            values[name] = tuple(curve_from_dict(item, f"bands[{i}]")
                                 for i, item in enumerate(value))
        elif name in SPECTRUM_FIELDS:
            if not isinstance(value, list):
                raise ValueError(f"corner blocks: {name} must be a list, not {value!r}")
            values[name] = tuple(spectrum_from_dict(item, f"{name}[{i}]")
                                 for i, item in enumerate(value))
        elif name == "code_points":
            if not isinstance(value, list):
                raise ValueError(f"corner blocks: {name} must be a list, not {value!r}")
            values[name] = tuple(point_from_dict(item, f"{name}[{i}]")
                                 for i, item in enumerate(value))
        elif name == "pump_ratio":
            values[name] = checked_list(value, name, "corner blocks")
        else:
            values[name] = checked_value(value, name, "corner blocks")
    return CornerBlocks(**values)
