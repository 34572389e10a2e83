"""Edge timing noise of the divider, detector and buffer."""

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weft import decks, model, presets, spice
from weft.wave import WaveError, crossings, read_wrdata

ROOT = Path(__file__).resolve().parent.parent
NOISE_GRID = "dec 3 1e4 1e10"

# Runs
# A transient of the divider costs about 4 CPU s a ns at tt, so each block runs two settling
# periods and two measured ones. The capacitance of a switching net is read at 1 GHz, where its
# devices' conductance lies in the real part.
MAX_STEP_S = 2.5e-12
SETTLE_PERIODS = 2
PERIODIC_LIMIT_S = 0.1e-12
CLOCK_EDGE_S = 20e-12
CAPACITANCE_HZ = 1e9

# Divider run
DIVIDER_RATIO = 24
DIVIDER_INPUT_HZ = DIVIDER_RATIO * presets.F_REF_HZ

# Detector run
# The reference and the divided clock arrive together, as in lock. Their period is a quarter of
# the reference's, because the pulses are over within 100 ps and the run's cost goes with its
# length (a 3.2 ns period took 7 CPU minutes at tt).
DETECTOR_PERIOD_S = 0.8e-9
DETECTOR_TRIM = 8
DETECTOR_WINDOW_S = (-5e-12, 300e-12)

# Nets on each path
# Only the nets through which an edge passes on its way to the output count. The detector's arm,
# fire and dump-gate nets also cross mid-rail within its window, but their slow transitions give
# them 1/(C dv/dt) up to 250 ps/fC, and their share would be ten times the path's. In a kick run
# at tt (0.02 fC into one net a period) the arm and dump-gate nets moved the pulses by under
# 1 ps/fC and the fire nets by 9 ps/fC, against 5 to 28 ps/fC for the path's nets, so the fire
# nets' share is left out and understated.
DETECTOR_PATH = ("xpfd.refb", "xpfd.r", "xpfd.up_s", "xpfd.qu", "xpfd.up_mid", "xpfd.up_x", "up",
                 "xcp.up_gate", "xpfd.fbb", "xpfd.f", "xpfd.dn_s", "xpfd.qd", "xpfd.dn_gate",
                 "xpfd.dn_x", "dnb", "xcp.dn_gate")
PUMP_GATE_NETS = ("up_gate", "up_gate_mid", "dn_gate", "dn_gate_mid", "up_dgate", "dn_dgate")
CELL_PATHS = {"div23_tspc": ("ta", "a", "ab", "out"),
              "div23": ("ckb", "ck", "aslave", "a", "ox", "out")}

# Buffer run, at the fastest carrier
BUFFER_INPUT_HZ = 24 * presets.F_REF_HZ


def cell_nets(cell, connections, prefix):
    """Drain, source and resistor nets of a cell as the deck names them.

    connections maps the cell's ports to the nets outside it, and the supplies map to None,
    which drops them. Every other net is named prefix.net.
    """
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    found = []
    for line in text.splitlines():
        fields = line.split()
        if not fields or fields[0].startswith("*"):
            continue
        if fields[0][0] in "Nn":
            nets = (fields[1], fields[3])
        elif fields[0][0] in "Rr":
            nets = (fields[1], fields[2])
        else:
            continue
        for net in nets:
            name = connections[net] if net in connections else f"{prefix}.{net}"
            if name is not None and name not in found:
                found.append(name)
    if not found:
        raise WaveError(f"cell {cell} has no nets")
    return found


@dataclass(frozen=True)
class Stage:
    """A step of a path: the net that starts it, the net it ends on and the nets between."""

    start: str
    end: str
    nets: tuple


@dataclass(frozen=True)
class Block:
    """A block driven by sources once a period, with the nets where its timing noise enters."""

    name: str
    lines: tuple
    header: dict
    held: tuple
    stages: tuple
    period_s: float
    rate_hz: float
    uic: bool = False


@dataclass(frozen=True)
class Switch:
    """One crossing of a net through mid-rail: its time, slope and every held net's level."""

    net: str
    time_s: float
    slope_v_per_s: float
    levels: dict


def divider_block(corner):
    """The divider chain at ratio 24 on a source edge, with an inverter on its output."""
    vdd = corner.vdd
    period = 1 / DIVIDER_INPUT_HZ
    lines = decks.level(decks.ratio_bits(DIVIDER_RATIO)) + [
        f"Vsrc src 0 pulse({vdd:.4f} 0 0.1n {CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} "
        f"{period / 2 - CLOCK_EDGE_S:.4e} {period:.4e})",
        f"Xin_drv 0 vdd src in {decks.INVERTER}",
        "Xdiv in r0 r1 r2 r3 r4 fb vdd 0 divider",
        f"Xfb_load 0 vdd fb fb_load {decks.INVERTER}",
        "Cw_fb fb 0 {cwire*cfac}",
    ]
    cells = [("div23_tspc", "in", "xdiv.mod1", "r0", "xdiv.out0", "xdiv.mod0"),
             ("div23_tspc", "xdiv.out0", "xdiv.mod2", "r1", "xdiv.out1", "xdiv.mod1"),
             ("div23", "xdiv.out1", "xdiv.mod3", "r2", "xdiv.out2", "xdiv.mod2"),
             ("div23", "xdiv.out2", None, "r3", "fb", "xdiv.mod3")]
    stages, held = [], ["in"]
    for index, (cell, clock, modin, program, out, modout) in enumerate(cells):
        connections = {"in": clock, "modin": modin, "p": program, "ext": None, "out": out,
                       "modout": modout, "vdd": None, "vss": None}
        if index == 3:
            connections["ext"] = "r4"
        nets = [net for net in cell_nets(cell, connections, f"xdiv.xcell{index}")
                if net not in (clock, "r0", "r1", "r2", "r3", "r4", None)]
        path = [out if net == "out" else f"xdiv.xcell{index}.{net}" for net in CELL_PATHS[cell]]
        stages.append(Stage(clock, out, tuple(path)))
        held += [net for net in nets if net not in held]
    return Block("divider", tuple(lines), {"levels": ["divider"], "solver": "sparse"},
                 tuple(held), tuple(stages),
                 DIVIDER_RATIO * period, presets.F_REF_HZ, uic=True)


def detector_block(corner, vctl_v):
    """The detector and the pump's switch drivers, both clocks together once a period."""
    vdd = corner.vdd
    period = DETECTOR_PERIOD_S
    high = period / 2 - CLOCK_EDGE_S
    lines = decks.level(decks.trim_bits(DETECTOR_TRIM)) + [
        f"Vvctl vctl 0 {vctl_v:.5f}",
        "Vcp_en cp_en 0 {vdd}",
        f"Vref ref_src 0 pulse({vdd:.4f} 0 0.5n {CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} "
        f"{high:.4e} {period:.4e})",
        f"Vfb fb_src 0 pulse({vdd:.4f} 0 0.5n {CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} "
        f"{high:.4e} {period:.4e})",
        *decks.detector_and_pump(),
    ]
    ports = {name: name for name in ("up", "upb", "dn", "dnb")}
    nets = cell_nets("pfd", {"ref": None, "fb": None, "vdd": None, "vss": None, **ports}, "xpfd")
    nets += [f"xcp.{net}" for net in PUMP_GATE_NETS]
    stage = Stage("ref", "xcp.up_gate", DETECTOR_PATH)
    return Block("detector", tuple(lines),
                 {"solver": "sparse", "method": "gear", "shunt": "1e10",
                  "iteration_limits": False},
                 ("ref", "fb", *nets), (stage,), period, presets.F_REF_HZ)


def buffer_block(corner):
    """The output buffer on a source edge at the fastest carrier, into the serializer's load."""
    vdd = corner.vdd
    period = 1 / BUFFER_INPUT_HZ
    lines = [
        f"Vsrc src 0 pulse({vdd:.4f} 0 0.1n {CLOCK_EDGE_S:.3e} {CLOCK_EDGE_S:.3e} "
        f"{period / 2 - CLOCK_EDGE_S:.4e} {period:.4e})",
        f"Xin_drv 0 vdd src n3 {decks.INVERTER}",
        "Xbuf n3 clkout vdd 0 buf",
        f"Cload clkout 0 {{{presets.SERIALIZER_LOAD}*cfac}}",
    ]
    nets = ("xbuf.first", "xbuf.second", "clkout")
    return Block("buffer", tuple(lines), {"solver": "sparse"}, ("n3", *nets),
                 (Stage("n3", "clkout", nets),), period, BUFFER_INPUT_HZ)


# Decks

def tran_deck(corner, block, stop_s, path):
    """A transient of the block, every held net written out."""
    lines = decks.header(corner, f"weft {block.name} edges", **block.header)
    lines += list(block.lines)
    lines += [
        ".control",
        "set noaskquit",
        f"tran 0.5p {stop_s:.6e} 0 {MAX_STEP_S:.3e}" + (" uic" if block.uic else ""),
        "wrdata edges.txt " + " ".join(f"v({net})" for net in block.held),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    path.write_text("\n".join(lines) + "\n")
    return path


def noise_deck(corner, block, switches, path):
    """Every held net at its level at each switch, and the switching net's capacitance and
    current noise."""
    lines = decks.header(corner, f"weft {block.name} switch noise", **block.header)

    # Go straight to gmin stepping at each operating point
    # The plain Newton start failed at every switch and cost the divider's deck 89 s of its
    # 94 s at tt, and gmin stepping alone found the same points (the same densities and
    # capacitances to nine digits).
    lines.append(".options noopiter")
    lines += list(block.lines)
    first = switches[0].levels
    names = {net: f"h{index}" for index, net in enumerate(block.held)}
    lines += [f"Vhold_{names[net]} {net} 0 dc {first[net]:.6f} ac 0" for net in block.held]
    for net in sorted({switch.net for switch in switches}, key=block.held.index):
        lines.append(f"Hout_{names[net]} out_{names[net]} 0 Vhold_{names[net]} 1")
    lines += [".control", "set noaskquit", "set numdgt=10"]
    for index, switch in enumerate(switches):
        source = f"vhold_{names[switch.net]}"
        lines += [f"alter Vhold_{names[net]} dc = {switch.levels[net]:.6f}" for net in block.held]
        lines += [f"alter @{source}[acmag] = 1",
                  f"ac lin 1 {CAPACITANCE_HZ:g} {CAPACITANCE_HZ:g}",
                  f"let c_{index} = imag(-i({source})) / (2 * pi * {CAPACITANCE_HZ:g})",
                  f"print c_{index}",
                  f"noise v(out_{names[switch.net]}) {source} {NOISE_GRID}",
                  "setplot previous", f"wrdata switch{index}.txt onoise_spectrum",
                  f"alter @{source}[acmag] = 0"]
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    path.write_text("\n".join(lines) + "\n")
    return path


# Measurements

def block_figure(block, t, waves, start_s, stop_s, vdd):
    """The block's timing in one period, from the period's start.

    The divider and the buffer give their output's rising edge. The detector gives the up
    pulse's width less the down pulse's at the pump's main switch gates, since the net charge
    follows that difference.
    """
    level = vdd / 2

    def edges(net, edge):
        found = crossings(t, waves[net], level, edge)
        return found[(found >= start_s) & (found < stop_s)]

    if block.name == "detector":
        up_fall, up_rise = edges("xcp.up_gate", "fall"), edges("xcp.up_gate", "rise")
        dn_rise, dn_fall = edges("xcp.dn_gate", "rise"), edges("xcp.dn_gate", "fall")
        if min(up_fall.size, up_rise.size, dn_rise.size, dn_fall.size) != 1:
            raise WaveError(f"the pump's switch gates do not pulse once from {start_s:g} s")
        return float((up_rise[0] - up_fall[0]) - (dn_fall[0] - dn_rise[0]))
    rises = edges(block.stages[-1].end, "rise")
    if rises.size != 1:
        raise WaveError(f"{block.name}: {rises.size} rising output edges from {start_s:g} "
                        f"to {stop_s:g} s, expected one")
    return float(rises[0] - start_s)


def anchor_s(block, t, waves, start_s, stop_s, vdd):
    """The event that a period is centred on: the reference edge, or the output's rising edge."""
    net = "ref" if block.name == "detector" else block.stages[-1].end
    found = crossings(t, waves[net], vdd / 2, "rise")
    found = found[(found >= start_s) & (found < stop_s)]
    if found.size != 1:
        raise WaveError(f"{block.name}: {found.size} rising edges of {net} from {start_s:g} s, "
                        "expected one")
    return float(found[0])


def period_start(block, event_s, index):
    """Start of period index, the periods centred on the first settled output event."""
    return event_s - block.period_s / 2 + index * block.period_s


def crossing_slope(t, v, time_s):
    """Slope (V/s) of v over the time step that holds a crossing."""
    index = int(np.clip(np.searchsorted(t, time_s), 1, t.size - 1))
    slope = (v[index] - v[index - 1]) / (t[index] - t[index - 1])
    if slope == 0 or not math.isfinite(slope):
        raise WaveError(f"no slope at {time_s:g} s")
    return float(slope)


def find_switches(block, t, waves, event_s, vdd):
    """Mid-rail crossings of each stage's nets between its start and its end.

    The path is traced back from the output event: each stage ends at its end net's last
    crossing up to the later stage's start, and starts at its start net's last crossing
    before that.
    """
    switches = []
    level = vdd / 2
    if block.name == "detector":
        ref = crossings(t, waves["ref"], level, "rise")
        ref = ref[(ref >= event_s - block.period_s / 2) & (ref < event_s + block.period_s / 2)]
        if ref.size != 1:
            raise WaveError("the detector run has no single reference edge in its period")
        windows = [(block.stages[0], ref[0] + DETECTOR_WINDOW_S[0], ref[0] + DETECTOR_WINDOW_S[1])]
    else:
        windows = []
        end = event_s
        for stage in reversed(block.stages):
            ends = crossings(t, waves[stage.end], level, "both")
            ends = ends[ends <= end + 1e-15]
            starts = crossings(t, waves[stage.start], level, "both")
            if ends.size == 0:
                raise WaveError(f"{stage.end} does not switch before {end:g} s")
            end = ends[-1]
            starts = starts[starts < end]
            if starts.size == 0:
                raise WaveError(f"{stage.start} does not switch before {end:g} s")
            windows.append((stage, starts[-1], end + 1e-13))
            end = starts[-1]
    for stage, start, stop in windows:
        for net in stage.nets:
            for when in crossings(t, waves[net], level, "both"):
                if start <= when <= stop:
                    levels = {name: float(np.interp(when, t, waves[name]))
                              for name in block.held}
                    switches.append(Switch(net, float(when),
                                           crossing_slope(t, waves[net], when), levels))
    if not switches:
        raise WaveError(f"{block.name}: no net switches on the path")
    return sorted(switches, key=lambda switch: switch.time_s)


def sensitivity_s_per_c(capacitance_f, slope_v_per_s):
    """Edge time moved per charge on a switching net, 1 / (C |dv/dt|).

    Each net on the traced path is taken to move the output edge one for one.
    """
    capacitance_f = np.asarray(capacitance_f, dtype=float)
    slope = np.abs(np.asarray(slope_v_per_s, dtype=float))
    if capacitance_f.shape != slope.shape or not np.all(capacitance_f > 0) \
            or not np.all(slope > 0) or not np.all(np.isfinite(capacitance_f * slope)):
        raise WaveError("each switch needs a positive capacitance and slope")
    return 1 / (capacitance_f * slope)


def edge_timing_density(f_hz, sensitivity_s_per_c, transition_s, density, rate_hz):
    """One-sided timing noise (s^2/Hz) of a train of edges at rate_hz.

    Each switch integrates its net's current noise over its transition time tau into a
    charge that moves the edge by the sensitivity G. The density at the grid's top is taken
    as white: it gives G^2 S tau / 2 per edge, spread over the train's band up to rate_hz / 2.
    What lies above it at each offset (flicker) moves every edge alike and gives
    G^2 tau^2 S(f).
    """
    f_hz = np.asarray(f_hz, dtype=float)
    gain = np.asarray(sensitivity_s_per_c, dtype=float)
    tau = np.asarray(transition_s, dtype=float)
    density = np.asarray(density, dtype=float)
    if density.shape != (gain.size, f_hz.size) or tau.shape != gain.shape \
            or np.any(density < 0) or np.any(tau <= 0) or not rate_hz > 0:
        raise WaveError("each switch needs a sensitivity, a positive transition time and a "
                        "non-negative density at each frequency")
    white = density[:, -1]
    excess = np.clip(density - white[:, None], 0.0, None)
    per_edge = np.sum(gain ** 2 * white * tau / 2)
    return 2 * per_edge / rate_hz + np.sum((gain ** 2 * tau ** 2)[:, None] * excess, axis=0)


def white_sigma_s(sensitivity_s_per_c, transition_s, white_density):
    """rms timing of one edge from the white part alone."""
    gain = np.asarray(sensitivity_s_per_c, dtype=float)
    return math.sqrt(float(np.sum(gain ** 2 * np.asarray(white_density) * transition_s) / 2))


# Runs

def run_block(corner, folder, block):
    """A block's edge timing noise as a Spectrum, and its white share as an rms per edge."""
    folder = spice.prepare(folder)
    vdd = corner.vdd

    # Run it, and check that its periods repeat
    first_s = (SETTLE_PERIODS + 0.5) * block.period_s
    stop = first_s + 2.5 * block.period_s
    spice.run(tran_deck(corner, block, stop, folder / "edges.sp"), folder)
    waves = read_wrdata(folder / "edges.txt", list(block.held))
    t = waves[block.held[0]][0]
    waves = {name: value for name, (_, value) in waves.items()}
    event = anchor_s(block, t, waves, first_s, first_s + block.period_s, vdd)
    figures = [block_figure(block, t, waves, period_start(block, event, index),
                            period_start(block, event, index + 1), vdd) for index in (0, 1)]
    if abs(figures[1] - figures[0]) > PERIODIC_LIMIT_S:
        raise WaveError(f"{block.name}: successive periods differ by "
                        f"{(figures[1] - figures[0]) * 1e12:.3f} ps")
    switches = find_switches(block, t, waves, event, vdd)
    print(f"  {block.name}: {len(switches)} switches on the path", flush=True)

    # Read each switching net's capacitance and current noise at its switch
    log = spice.run(noise_deck(corner, block, switches, folder / "noise.sp"), folder)
    found = spice.values(log, [f"c_{index}" for index in range(len(switches))])
    capacitance = np.array([found[f"c_{index}"] for index in range(len(switches))])
    slopes = np.array([switch.slope_v_per_s for switch in switches])
    gains = sensitivity_s_per_c(capacitance, slopes)
    densities = []
    f_hz = None
    for index in range(len(switches)):
        f_hz, amplitude = read_wrdata(folder / f"switch{index}.txt", ["noise"])["noise"]
        densities.append(amplitude ** 2)
    densities = np.array(densities)
    tau = vdd / np.abs(slopes)
    for switch, value, gain in zip(switches, capacitance, gains):
        print(f"    {switch.net} at {(switch.time_s - event) * 1e12:+.1f} ps: "
              f"{value * 1e15:.3f} fF, {gain * 1e-3:.2f} ps/fC, "
              f"transition {vdd / abs(switch.slope_v_per_s) * 1e12:.1f} ps", flush=True)
    density = edge_timing_density(f_hz, gains, tau, densities, block.rate_hz)
    sigma = white_sigma_s(gains, tau, densities[:, -1])
    print(f"  {block.name}: white timing noise {sigma * 1e15:.2f} fs rms an edge", flush=True)
    return model.Spectrum(block.name, tuple(f_hz), tuple(density)), sigma


def run_edges(corner, folder, vctl_v):
    """Edge timing noise of the divider, the detector and the buffer, and each white sigma."""
    folder = Path(folder)
    spectra, sigmas = [], {}
    for block in (divider_block(corner), detector_block(corner, vctl_v), buffer_block(corner)):
        spectrum, sigma = run_block(corner, folder / block.name, block)
        spectra.append(spectrum)
        sigmas[block.name] = sigma
    return tuple(spectra), sigmas
