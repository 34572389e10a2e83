"""Phase-domain plant for the logic bench."""

import math
from collections import deque
from dataclasses import dataclass

import numpy as np

from weft import blockfile, model
from weft.model.blocks import BANDS, DAC_CODES

WINDOW_CYCLES = 64
UNARY_CELLS = 31
BINARY_BITS = 5


# Parameter file

def load_parameters(path):
    """One corner's blocks and bias settle time from a parameter file, as a BlocksFile.

    Raises ValueError for a missing file, a file that is not JSON, or one with
    a missing, unknown or garbled entry.
    """
    return blockfile.read(path)


# Control lines

def code_from_lines(bitb, unitb):
    """DAC code from the active-low binary lines bitb[4:0] and unary lines unitb[31:1].

    unitb is taken as an integer whose bit i-1 is unary cell i. The cells that
    steer must be cells 1 to k with none above, since weft_pkg::dac_lines
    decodes a thermometer.
    """
    bitb, unitb = int(bitb), int(unitb)
    if not 0 <= bitb < 1 << BINARY_BITS or not 0 <= unitb < 1 << UNARY_CELLS:
        raise ValueError(f"DAC lines out of range: bitb {bitb:#x}, unitb {unitb:#x}")
    steering = ~unitb & ((1 << UNARY_CELLS) - 1)
    cells = steering.bit_length()
    if steering != (1 << cells) - 1:
        raise ValueError(f"unary lines {unitb:#010x} are not a thermometer code")
    return cells * (1 << BINARY_BITS) + (~bitb & ((1 << BINARY_BITS) - 1))


def band_from_segments(seg):
    """Band from the segment lines, where band b switches in seg[b-1:0]."""
    seg = int(seg)
    if not 0 <= seg < 1 << (BANDS - 1):
        raise ValueError(f"segment lines {seg:#x} out of range")
    band = seg.bit_length()
    if seg != (1 << band) - 1:
        raise ValueError(f"segment lines {seg:#06x} are not a thermometer code")
    return band


def wrap_ps(error_ps, period_ps):
    """Error wrapped into [-period/2, period/2), as the reset-free detector sees it."""
    return error_ps - period_ps * math.floor(error_ps / period_ps + 0.5)


# Ring curves over every code

class Ring:
    """ln f of every band at every DAC code, from one corner's blocks.

    A measured band is interpolated as the model does and continued in a straight
    line of ln f beyond its end codes. A band measured at the centre code alone
    takes the shape of its nearest band measured at several codes, moved to its
    own centre-code frequency, and notes lists each one so borrowed.
    """

    def __init__(self, blocks):
        self.blocks = blocks
        measured = {curve.band: curve for curve in blocks.bands}
        missing = sorted(set(range(BANDS)) - set(measured))
        if missing:
            raise ValueError(f"{blocks.corner}: the plant needs every band, and {missing} "
                             "were not measured")
        sloped = [band for band, curve in measured.items() if curve.sloped()]
        if not sloped:
            raise ValueError(f"{blocks.corner}: no band was measured at several codes")
        codes = np.arange(DAC_CODES, dtype=float)
        self.ln_f = np.empty((BANDS, DAC_CODES))
        self.shape_band = {}
        self.gains = {}
        self.notes = []
        for band in range(BANDS):
            curve = measured[band]
            source = band
            if not curve.sloped():
                source = min(sloped, key=lambda other: (abs(other - band), other))
            self.shape_band[band] = source
            shape = self.continued(measured[source], codes)
            if source != band:
                centre = blocks.centre_code
                shape = shape - np.interp(centre, codes, shape) + math.log(curve.f_at_hz(centre))
                self.notes.append(f"band {band} takes the shape of band {source}")
            self.ln_f[band] = shape
        self.alpha_centre = {band: model.alpha(blocks, self.shape_band[band], blocks.centre_code)
                             for band in range(BANDS)}

    @staticmethod
    def continued(curve, codes):
        low, high = curve.codes[0], curve.codes[-1]
        ln_f = curve.ln_f()
        slope = ln_f.derivative()
        inside = ln_f(np.clip(codes, low, high))
        below = (codes - low) * float(slope(low))
        above = (codes - high) * float(slope(high))
        return inside + np.where(codes < low, below, 0.0) + np.where(codes > high, above, 0.0)

    def f_hz(self, band, code):
        return float(math.exp(self.ln_f[band][code]))

    def gain(self, band, code, trim):
        """g at the band, code and trim, taken on the measured codes of the band's shape."""
        source = self.shape_band[band]
        curve = self.blocks.curve(source)
        code = min(max(float(code), curve.codes[0]), curve.codes[-1])
        key = (source, code, int(trim))
        if key not in self.gains:
            self.gains[key] = model.loop_gain(self.blocks, source, code, int(trim))
        return self.gains[key]

    def lock_code(self, band, ratio, scale=1.0):
        """Nearest whole code at which the band runs at ratio times f_ref."""
        target = math.log(ratio * self.blocks.f_ref_hz / scale)
        return int(np.argmin(np.abs(self.ln_f[band] - target)))


# Python reference of the band search

@dataclass(frozen=True)
class SearchPick:
    """Band that the search should keep, and the other band of the pair when a
    one-edge count quantum could tip the fifth count."""

    band: int
    alternate: int | None
    counts: dict

    def accepts(self, band):
        return band == self.band or band == self.alternate


def search_counts(ring, ratio, scale=1.0):
    """Divided edges over a 64-cycle count at the centre code, per band, unrounded."""
    centre = ring.blocks.centre_code
    return {band: WINDOW_CYCLES * scale * ring.f_hz(band, centre) / (ratio * ring.blocks.f_ref_hz)
            for band in range(BANDS)}


def reference_search(ring, ratio, scale=1.0):
    """Band that four binary counts and a fifth count pick from the plant.

    Each binary step tries the next lower band bit set and keeps it while the
    count stays above 64, since a higher band is slower. The fifth count takes
    the other band of the bracketing pair and keeps the one nearer 64.
    """
    counts = search_counts(ring, ratio, scale)
    band = 0
    for bit in (8, 4, 2, 1):
        if counts[band | bit] > WINDOW_CYCLES:
            band |= bit
    other = band + 1 if counts[band] > WINDOW_CYCLES else band - 1
    if not 0 <= other < BANDS:
        return SearchPick(band, None, counts)
    near = {candidate: abs(counts[candidate] - WINDOW_CYCLES) for candidate in (band, other)}
    kept = min((band, other), key=near.get)
    dropped = other if kept == band else band

    # Accept either band when the two distances lie within one count
    alternate = dropped if abs(near[band] - near[other]) < 1.0 else None
    return SearchPick(kept, alternate, counts)


# Plant

@dataclass(frozen=True)
class Settings:
    """Control lines in force during one reference cycle."""

    band: int
    code: int
    trim: int
    cp_en: bool
    bias_en: bool


@dataclass(frozen=True)
class Edge:
    """Reference-edge result: phase error in ps (positive = ring slow) and the flop's decision."""

    error_ps: float
    early: bool
    measured: bool


class Plant:
    """Ring, divider, detector, pump and flop at one corner, one reference cycle at a time.

    Time is in ps from the first cycle. The ring's phase is counted in ring
    cycles, and the divider takes its ratio at each rising edge of the divided
    clock. scale multiplies the ring frequency for a case, and drift is a slow
    factor that a case may change between cycles.
    """

    def __init__(self, blocks, settle_s, seed=1, scale=1.0, offset_ps=0.0):
        if not settle_s > 0 or not math.isfinite(settle_s):
            raise ValueError(f"settle time {settle_s} must be positive")
        if not scale > 0:
            raise ValueError(f"ring scale {scale} must be positive")
        self.blocks = blocks
        self.ring = Ring(blocks)
        self.period_ps = 1e12 / blocks.f_ref_hz
        self.tau_ps = settle_s * 1e12 / math.log(100)
        self.scale = scale
        self.drift = 1.0
        self.offset_ps = offset_ps
        self.rng = np.random.default_rng(seed)
        self.params = {}
        probe = model.LoopParams(f_ref_hz=blocks.f_ref_hz, pole_hz=blocks.pole_hz)
        self.decay, self.pole_ratio = model.pole_factors(probe)

        self.time_ps = 0.0
        self.phase = 0.0
        self.next_rise = 0.0
        self.next_fall = None
        self.high = False
        self.last_rise_ps = None
        self.rises = deque()
        self.rise_count = 0
        self.bias_on_ps = None
        self.stored_ps = 0.0
        self.previous = None
        self.f_static_hz = 0.0
        self.f_hz = 0.0
        self.slot_end_ps = 0.0

    def loop_params(self, g):
        if g not in self.params:
            self.params[g] = model.LoopParams(f_ref_hz=self.blocks.f_ref_hz, g=g,
                                              pole_hz=self.blocks.pole_hz,
                                              detector_slope=self.blocks.detector_slope)
        return self.params[g]

    def bias_level(self, start_ps, end_ps):
        """Mean of 1 - exp(-t/tau) over the cycle since bias_en rose."""
        if self.bias_on_ps is None:
            return 0.0
        t0 = max(start_ps - self.bias_on_ps, 0.0)
        t1 = end_ps - self.bias_on_ps
        if t1 <= 0:
            return 0.0
        tau = self.tau_ps
        return 1.0 - tau * (math.exp(-t0 / tau) - math.exp(-t1 / tau)) / (t1 - t0)

    def phase_error(self, t_ps):
        """Nearest divided rising edge minus the reference edge, wrapped."""
        candidates = []
        if self.last_rise_ps is not None:
            candidates.append(self.last_rise_ps - t_ps)
        if self.f_static_hz > 0:
            candidates.append((self.next_rise - self.phase) / (self.f_static_hz * 1e-12))
        if not candidates:
            return None
        return wrap_ps(min(candidates, key=abs), self.period_ps)

    def cycle(self, t_ps, settings, reference=True):
        """Start the reference cycle at t_ps with the control lines in force.

        With reference false the reference is stopped for this cycle: no edge,
        no decision and no pump charge, while the ring and divider run on.
        Returns an Edge for a running reference, else None.
        """
        self.finish(t_ps)
        end_ps = t_ps + self.period_ps
        band, code = settings.band, settings.code

        # Ramp the bias current from enable
        if settings.bias_en and self.bias_on_ps is None:
            self.bias_on_ps = t_ps
        elif not settings.bias_en:
            self.bias_on_ps = None
        level = self.bias_level(t_ps, end_ps)

        # Set the static frequency of the cycle
        ln_f = self.ring.ln_f[band][code] + math.log(self.scale * self.drift)
        if level > 0:
            self.f_static_hz = math.exp(ln_f + self.ring.alpha_centre[band] * math.log(level))
        else:
            self.f_static_hz = 0.0

        # Pass a DAC step through the vctl pole
        if self.previous is not None and self.previous != code:
            step = self.ring.ln_f[band][code] - self.ring.ln_f[band][self.previous]
            self.stored_ps -= self.period_ps * step * self.pole_ratio
        self.previous = code

        # Sample the flop and charge the pump
        edge = None
        if reference:
            error = self.phase_error(t_ps)
            measured = error is not None
            error = 0.0 if error is None else error
            noise = self.rng.normal(0.0, self.blocks.flop_sigma_ps)
            edge = Edge(error, error - self.offset_ps + noise < 0, measured)
            if settings.cp_en and measured and self.f_static_hz > 0:
                params = self.loop_params(self.ring.gain(band, code, settings.trim))
                self.stored_ps += model.detector_charge_ps(params, error)

        # Deliver the pole's charge over the cycle
        delivered = (1 - self.decay) * self.stored_ps
        self.stored_ps *= self.decay
        self.f_hz = self.f_static_hz * (1 + delivered / self.period_ps)
        self.time_ps = t_ps
        self.slot_end_ps = end_ps
        return edge

    def time_at(self, phase):
        return self.time_ps + (phase - self.phase) / (self.f_hz * 1e-12)

    def peek_edge(self):
        """Next transition of the divided clock in this cycle as (time_ps, level), or None."""
        if self.f_hz <= 0:
            return None
        boundary = self.next_fall if self.high else self.next_rise
        t_ps = self.time_at(boundary)
        if t_ps >= self.slot_end_ps:
            return None
        return t_ps, not self.high

    def take_edge(self, ratio):
        """Pass the transition that peek_edge gave.

        ratio is the divider's ratio just before the transition, which a rising
        edge takes for the divided cycle that it starts.
        """
        edge = self.peek_edge()
        if edge is None:
            raise ValueError("no divided edge is due in this cycle")
        if not 8 <= ratio <= 31:
            raise ValueError(f"ratio {ratio} is outside the divider's 8 to 31")
        t_ps, rising = edge
        if rising:
            self.next_fall = self.next_rise + ratio / 2
            self.next_rise += ratio
            self.last_rise_ps = t_ps
            self.rises.append(t_ps)
            self.rise_count += 1
        self.high = rising
        return edge

    def finish(self, t_ps):
        """Carry the ring's phase to t_ps, the end of the cycle run so far."""
        if t_ps < self.time_ps:
            raise ValueError(f"time runs back from {self.time_ps} to {t_ps} ps")
        self.phase += self.f_hz * 1e-12 * (t_ps - self.time_ps)
        self.time_ps = t_ps

    def window_count(self, t_ps):
        """Divided rising edges in the 64 reference periods that end at t_ps."""
        start = t_ps - WINDOW_CYCLES * self.period_ps
        while self.rises and self.rises[0] <= start:
            self.rises.popleft()
        return sum(1 for rise in self.rises if rise <= t_ps)
