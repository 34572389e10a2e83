"""Retiming flop offset under mismatch."""

import re
import sys
from pathlib import Path
from typing import NamedTuple

import numpy as np

from weft import spice
from weft.wave import WaveError, crossings, read_wrdata

CELL = "bbpd"
INVERTER = "INVx1_ASAP7_75t_R"

# The kit inverter's two devices without its extracted parasitics, as the harness supplies it
INVERTER_SCHEMATIC = [
    f".subckt {INVERTER} VSS VDD A Y",
    "N0 Y A VSS VSS nmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07",
    "N1 Y A VDD VDD pmos_rvt l=20n nfin=3 asej=2.75e-15 adej=2.75e-15 psej=1.49e-07 pdej=1.49e-07",
    ".ends",
]

EDGE_S = 20e-12
RAMP_S = 20e-12
SOURCE_EDGE_S = 80e-12
STOP_S = 300e-12
MAX_STEP_S = 1e-12
SPAN_S = 10e-12
HALVINGS = 6
GRID_SHIFT_S = 0.05e-12
SETTLED_SHARE = 0.4
WAVE_FILE = "edge.txt"


class Decision(NamedTuple):
    """One copy's run: the skew at the flop's pins and whether q called it early."""

    skew_s: float
    early: bool


def element(line):
    """The upper-case element letter of a netlist line, or an empty string."""
    words = re.split(r"[;$]", line, maxsplit=1)[0].split()
    return words[0][0].upper() if words else ""


def subcircuit(text, name):
    """The lines of subcircuit name, from its .subckt line to its .ends line.

    Continuation lines are joined to the line they continue.
    """
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    starts = [i for i, line in enumerate(lines)
              if [word.lower() for word in line.split()[:2]] == [".subckt", name.lower()]]
    if len(starts) != 1:
        raise spice.SpiceError(f"{len(starts)} definitions of subcircuit {name}")
    for stop in range(starts[0] + 1, len(lines)):
        first = (lines[stop].split() or [""])[0].lower()
        if first == ".ends":
            return lines[starts[0]:stop + 1]
        if first == ".subckt":
            break
    raise spice.SpiceError(f"subcircuit {name} has no .ends line")


def transistor_count(lines):
    return sum(1 for line in lines[1:-1] if element(line) in ("N", "M"))


def draw_offsets(seed, count, sigma_v):
    """Threshold offsets for one seed, the same on every call."""
    if sigma_v == 0:
        return np.zeros(0)
    if count == 0:
        raise spice.SpiceError("no transistor in the flop to mismatch")
    return np.random.default_rng(seed).normal(0.0, sigma_v, count)


def with_mismatch(lines, name, offsets_v):
    """The subcircuit renamed to name, with one threshold offset per transistor, in order.

    delvtrand adds to the BSIM-CMG gate drive, so a positive value makes the device
    stronger. An empty offsets_v leaves the devices as they are. A subcircuit call inside
    the cell would escape the offsets, so it is refused.
    """
    offsets_v = list(offsets_v)
    if offsets_v and len(offsets_v) != transistor_count(lines):
        raise spice.SpiceError(f"{len(offsets_v)} offsets for {transistor_count(lines)} "
                               "transistors")
    words = lines[0].split()
    out = [" ".join([words[0], name] + words[2:])]
    used = 0
    for line in lines[1:-1]:
        kind = element(line)
        body = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if kind == "X" and offsets_v:
            raise spice.SpiceError(f"subcircuit call {body.split()[0]} inside the flop gets "
                                   "no mismatch")
        if kind in ("N", "M"):
            if "delvtrand" in body.lower():
                raise spice.SpiceError(f"{body.split()[0]} already sets delvtrand")
            if offsets_v:
                body += f" delvtrand={offsets_v[used]:.6e}"
            used += 1
        out.append(body)
    out.append(".ends")
    return out


def edge_deck(header, netlist, cells, skews_s, path):
    """One reference edge into each cell, with its divided-clock edge skews_s later.

    Copy i instantiates cells[i] with its own two drivers and load, so the copies share
    nothing but the supply and the ideal sources.
    """
    netlist_text = Path(netlist).read_text()
    lines = ["* retiming flop decisions, one skew per copy",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    for cell_lines in cells:
        lines += cell_lines
    if not re.search(rf"^\.subckt\s+{INVERTER}\b", netlist_text, re.IGNORECASE | re.MULTILINE):
        lines += INVERTER_SCHEMATIC

    # Ramp every supply and source up from zero, because the latches leave the operating
    # point without a solution at ss.
    ramp = f"0 0 {RAMP_S:.3e} {{vdd}}"
    lines += [
        f"Vdd vdd 0 pwl({ramp})",
        f"Vdrive vdd_drive 0 pwl({ramp})",
        f"Vclk_src clk_src 0 pwl({ramp} {SOURCE_EDGE_S:.6e} {{vdd}} "
        f"{SOURCE_EDGE_S + EDGE_S:.6e} 0)",
    ]
    vectors = []
    for i, (cell_lines, skew_s) in enumerate(zip(cells, skews_s)):
        lines += [
            f"Vd_src{i} d_src{i} 0 pwl({ramp} {SOURCE_EDGE_S + skew_s:.9e} {{vdd}} "
            f"{SOURCE_EDGE_S + skew_s + EDGE_S:.9e} 0)",
            f"Xclk_drive{i} 0 vdd_drive clk_src clk{i} {INVERTER}",
            f"Xd_drive{i} 0 vdd_drive d_src{i} d{i} {INVERTER}",
            f"Cw_clk{i} clk{i} 0 {{cwire*cfac}}",
            f"Cw_d{i} d{i} 0 {{cwire*cfac}}",
            f"Xflop{i} clk{i} d{i} q{i} vdd 0 {cell_lines[0].split()[1]}",
            f"Xload{i} 0 vdd q{i} q_load{i} {INVERTER}",
            f"Cw_q{i} q{i} 0 {{cwire*cfac}}",
            f"Cw_q_load{i} q_load{i} 0 {{cwire*cfac}}",
        ]
        vectors += [f"v(clk{i})", f"v(d{i})", f"v(q{i})"]

    # Cap the step at 1 ps, a choice of this bench, since ngspice does limit the step by the
    # OSDI devices' truncation error. KLU runs the copies about a third faster than the default
    # solver.
    lines += [
        ".option klu",
        ".control",
        "set noaskquit",
        f"tran {MAX_STEP_S / 2:.3e} {STOP_S:.6e} 0 {MAX_STEP_S:.3e}",
        f"wrdata {WAVE_FILE} v(vdd) " + " ".join(vectors),
        f'echo "{spice.DONE}"',
        ".endc",
        ".end",
    ]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_decision(t, clk, d, q, vdd):
    """Skew and decision of one copy from its waveforms.

    The skew is the divided clock's rising crossing of vdd/2 minus the reference's, at the
    flop's pins, and q is read at the end of the run.
    """
    level = vdd / 2
    clk_edges = crossings(t, clk, level, "rise")
    d_edges = crossings(t, d, level, "rise")
    if clk_edges.size != 1 or d_edges.size != 1:
        raise WaveError(f"{clk_edges.size} reference and {d_edges.size} divided-clock rising "
                        "edges, expected one of each")
    if abs(q[-1] - level) < SETTLED_SHARE * vdd:
        raise WaveError(f"q ends at {q[-1]:.3f} V, not a settled logic level")
    return Decision(float(d_edges[0] - clk_edges[0]), bool(q[-1] > level))


def decide(header, netlist, cells, skews_s, folder):
    """Run each cell at its source skew in one deck and return their decisions."""
    folder = spice.prepare(folder)
    deck = edge_deck(header, netlist, cells, skews_s, folder / "edge.sp")
    spice.run(deck, folder)
    names = ["vdd"] + [f"{kind}{i}" for i in range(len(cells)) for kind in ("clk", "d", "q")]
    waves = read_wrdata(folder / WAVE_FILE, names)
    t, vdd = waves["vdd"]
    vdd = float(vdd[-1])
    return [read_decision(t, waves[f"clk{i}"][1], waves[f"d{i}"][1], waves[f"q{i}"][1], vdd)
            for i in range(len(cells))]


def bisect(decide_at, count, span_s=SPAN_S, halvings=HALVINGS):
    """Skew at the pins where each of count cells turns from early to late.

    decide_at(indices, skews) returns a Decision for each listed cell at its source skew.
    All cells are searched together, halving the interval between an early and a late
    point a fixed number of times, from plus and minus span_s at the sources. An end that
    the search never tried is tried last, so a flip outside the span is an error and not a
    point at its edge.
    """
    # Shift the grid off zero, where a flop without mismatch would sit metastable.
    low = np.full(count, -span_s)
    high = np.full(count, span_s + GRID_SHIFT_S)
    early = [None] * count
    late = [None] * count
    every = list(range(count))
    for _ in range(halvings):
        middle = 0.5 * (low + high)
        for i, decision in zip(every, decide_at(every, middle)):
            if decision.early:
                low[i], early[i] = middle[i], decision
            else:
                high[i], late[i] = middle[i], decision

    # Try the ends that the search never reached
    ends = [(i, low[i], True) for i in every if early[i] is None]
    ends += [(i, high[i], False) for i in every if late[i] is None]
    if ends:
        decisions = decide_at([i for i, _, _ in ends], np.array([skew for _, skew, _ in ends]))
        for (i, skew, want_early), decision in zip(ends, decisions):
            if decision.early != want_early:
                side = "late" if want_early else "early"
                raise WaveError(f"copy {i}: no flip, q is {side} even at {skew * 1e12:+.1f} ps")
            if want_early:
                early[i] = decision
            else:
                late[i] = decision
    return np.array([0.5 * (early[i].skew_s + late[i].skew_s) for i in every])


def offsets_ps(header, netlist, folder, seeds=30, sigma_mv=15.0):
    """Decision offsets of the flop over fixed seeds, in ps.

    The offset is the divided clock's time relative to the reference, both taken at vdd/2
    on the flop's pins, at which the flop is at its decision point. q is high (early) when
    the divided clock comes before that time and low (late) after it, so a positive offset
    means the flop still calls the divided clock early when it arrives that much after the
    reference. Seed n draws delvtrand of sigma_mv, one value per transistor of the cell in
    netlist order, from numpy's generator seeded with n, for n from 1 to seeds.
    """
    folder = spice.prepare(folder)
    cell = subcircuit(Path(netlist).read_text(), CELL)
    count = transistor_count(cell)
    cells = [with_mismatch(cell, f"{CELL}_seed{seed}", draw_offsets(seed, count, sigma_mv * 1e-3))
             for seed in range(1, seeds + 1)]
    runs = []

    def decide_at(indices, skews_s):
        runs.append(len(indices))
        print(f"run {len(runs)}: {len(indices)} copies", flush=True)
        return decide(header, netlist, [cells[i] for i in indices], skews_s,
                      folder / f"run{len(runs)}")

    offsets = bisect(decide_at, seeds) * 1e12
    for seed, offset in enumerate(offsets, start=1):
        print(f"seed {seed}: offset {offset:+.2f} ps", flush=True)
    return offsets


def main(argv):
    if len(argv) != 3:
        print("usage: python -m weft.flop HEADER NETLIST FOLDER", file=sys.stderr)
        return 2
    offsets = offsets_ps(*argv)
    print(f"flop_offset_mean_ps = {np.mean(offsets):.4f}")
    print(f"flop_sigma_ps = {np.std(offsets):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
