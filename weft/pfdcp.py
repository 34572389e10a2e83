"""Detector and pump charge sweep."""

import math
import os
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from weft import spice
from weft.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
TEMPLATE = ROOT / "benches/pfdcp.sp"
CHARGE_FILE = "pfdcp_charge.txt"
# One worker, because sign-off already runs one bench a core
WORKERS = 1
PRINT_STEP = "2p"
MAX_STEP = "2p"
RETRY_STEP = "1.9p"
NOMINAL_HIGH_S = 1.6e-9
LINEAR_LOW_S = 25e-12
LINEAR_HIGH_S = 1.5e-9
SMALL_SPAN_S = 10e-12
NEAR_SPAN_S = 25e-12
OFF_SIZE_S = 1e-9
PRE_PULSE_S = 0.3e-9
FIRST_EDGE_S = 0.7e-9
PERIOD_S = 3.2e-9
EDGE_S = 20e-12
SETTLE_S = 0.2e-9
WINDOW_S = 2.5e-9
GUARD_S = 0.3e-9
TRIM = 8
VCTL_HIGH_V = 0.46
COMPLIANCE_V = 0.05
STEP_AT_S = 1e-9
READ_AT_S = 1.5e-9

# DAC and bias replaced by their equivalent at vctl
# They and their three line drivers hold 259 of the deck's 422 transistors. Each charge run puts a
# current source, a conductance and a capacitance at vctl in their place, all three read at this
# corner's operating point, the last two at LOAD_FREQ_HZ, well below the vctl pole. The pfdcp
# bench at tt took 2.5 CPU minutes (commit 755ebb9) against 9.3 with the DAC and bias (commit
# a3c82ea), both on the shared machine. Against the DAC and bias at tt (CI run of commit 8bf461c)
# every charge of 0.5 fC and more stayed within 0.07% and the smaller ones within 0.00012 fC. K
# went from 0.0225343 to 0.0225331 fC/ps, the gain error from 4.2569% to 4.2509%,
# slope_small_ratio from 0.90138 to 0.90159, off_charge_ratio from 0.00050475 to 0.00050572,
# zero_charge_fc from -0.00829 to -0.00837 and the knee from 5.1 to 5.2 ps. A guess of vbp alone,
# with the DAC and bias in place, had moved zero_charge_fc to -0.00868 and the knee to 5.7 ps. At
# ss (against commit a3c82ea) and ff (against the CI run) the charges stayed within 0.03% and
# 0.00024 fC, and the gain error moved by 0.02 points at most. A current source without the
# conductance and capacitance shrank every charge above 25 ps by 0.15 to 0.45%, since vctl then
# lacked the DAC's 61 fF.
LOAD_HEAD = "* DAC and bias at code 512"
LOAD_FREQ_HZ = 1e6

# Phase errors of the sweep at the nominal high time, one sign
SMALL_PS = (1, 2, 4, 5, 8, 10)
LARGE_PS = (25, 40, 60, 100, 150, 250, 350, 500, 1500)

# Early end repeated with a short divided-clock high time
# The divided clock falls before the reference rises, so a detector that clears on input levels
# rather than edges loses this point's charge.
ENDS = ((-1.5e-9, 1.2e-9),)

# Pump held off by its enable, one cycle of each sign
OFF_S = (OFF_SIZE_S, -OFF_SIZE_S)


@dataclass(frozen=True)
class Cycle:
    """One reference cycle of a run: phase error, divided-clock high time, pump enable."""

    dt: float
    high: float = NOMINAL_HIGH_S
    pump_on: int = 1
    measured: bool = True


def sweep_points():
    """(dt, divided-clock high time, pump on) of every measured cycle, the nominal sweep first."""
    sizes = [ps * 1e-12 for ps in SMALL_PS + LARGE_PS]
    nominal = sorted([0.0] + sizes + [-size for size in sizes])
    return ([(dt, NOMINAL_HIGH_S, 1) for dt in nominal] + [(dt, high, 1) for dt, high in ENDS]
            + [(dt, NOMINAL_HIGH_S, 0) for dt in OFF_S])


def fits(cycles):
    """Whether a run's cycles keep their clocks and windows apart."""
    try:
        schedule(cycles)
    except WaveError:
        return False
    return True


def runs(points, near_only=False):
    """Split the points into runs of consecutive cycles, each run one ngspice deck.

    The points within NEAR_SPAN_S form one run in rising order of phase error, behind one cycle
    that is not measured. A large pulse moves vctl by tens of mV, and the pump's sense filter
    holds a share of that for tens of ns, so the small points never follow one.

    The far points go in pairs of equal size, the negative one first, in rising order of size,
    so each point follows a pulse no larger than its own and the charge of the run returns to
    near zero after every pair. A cycle that is not measured, at zero phase error, is put in
    where a pair's divided-clock edge would come before the last one's fall. The pump-off cycles
    come last, behind one more cycle that is not measured, in which the enable falls.
    """
    near = sorted((p for p in points if p[2] == 1 and abs(p[0]) <= NEAR_SPAN_S * (1 + 1e-9)),
                  key=lambda p: p[0])
    far_on = [p for p in points if p[2] == 1 and abs(p[0]) > NEAR_SPAN_S * (1 + 1e-9)]
    far_off = sorted((p for p in points if p[2] == 0), key=lambda p: p[0])
    if not near:
        raise WaveError("no point within the near span")
    result = [("near", [Cycle(0.0, measured=False)] + [Cycle(*p) for p in near])]
    if near_only:
        return result

    # Pair the far points
    nominal = [p for p in far_on if p[1] == NOMINAL_HIGH_S]
    others = sorted((p for p in far_on if p[1] != NOMINAL_HIGH_S), key=lambda p: (abs(p[0]), p[0]))
    order = sorted(nominal, key=lambda p: (abs(p[0]), p[0])) + others
    far = [Cycle(0.0, measured=False)]
    for point in order:
        cycle = Cycle(*point)
        if not fits(far + [cycle]):
            far.append(Cycle(0.0, measured=False))
        far.append(cycle)

    # Turn the pump off
    if far_off:
        far += [Cycle(0.3e-9, pump_on=0, measured=False)]
        far += [Cycle(*p) for p in far_off]
    return result + [("far", far)]


def schedule(cycles):
    """Edge times and charge window of every cycle, checked against the cycles around it.

    Cycle k's reference edge is at FIRST_EDGE_S + k periods. Its window ends SETTLE_S after its
    later edge and is WINDOW_S long, so every window holds the same idle charge. A window must
    stay GUARD_S clear of the pulses of the cycles before and after it.
    """
    if not cycles:
        raise WaveError("a run needs at least one cycle")
    rows = []
    for k, cycle in enumerate(cycles):
        if not (math.isfinite(cycle.dt) and 0 < cycle.high < PERIOD_S - 2 * EDGE_S):
            raise WaveError(f"cycle {k}: phase error {cycle.dt!r} or high time {cycle.high!r}")
        if cycle.pump_on not in (0, 1):
            raise WaveError(f"cycle {k}: pump_on is {cycle.pump_on!r}, not 0 or 1")
        ref = FIRST_EDGE_S + k * PERIOD_S
        fb = ref + cycle.dt
        stop = ref + max(cycle.dt, 0.0) + SETTLE_S
        rows.append({"ref": ref, "fb": fb, "fb_fall": fb + cycle.high,
                     "early": min(ref, fb), "late": max(ref, fb),
                     "start": stop - WINDOW_S, "stop": stop})
    for k, row in enumerate(rows):
        # Check the clocks
        if row["early"] < PRE_PULSE_S + 0.2e-9 + 2 * EDGE_S + 0.1e-9:
            raise WaveError(f"cycle {k}: first edge at {row['early']:g} s meets the start pulse")
        if k > 0 and row["fb"] < rows[k - 1]["fb_fall"] + 2 * EDGE_S:
            raise WaveError(f"cycle {k}: divided clock rises before it has fallen")

        # Check the window of a measured cycle
        if not cycles[k].measured:
            continue
        if row["start"] > row["early"] - GUARD_S:
            raise WaveError(f"cycle {k}: window opens after its earlier edge")
        if k > 0 and row["start"] < rows[k - 1]["late"] + GUARD_S:
            raise WaveError(f"cycle {k}: window opens within the previous pulse")
        if k + 1 < len(rows) and row["stop"] > rows[k + 1]["early"] - GUARD_S:
            raise WaveError(f"cycle {k}: window closes within the next pulse")
    return rows


def clock_source(name, node, edges):
    """A PWL source for the complement of a clock: edges is a list of (rise, fall) times."""
    values = ["0", "{vdd}"]
    for rise, fall in edges:
        values += [f"{rise:.6e}", "{vdd}", f"{rise + EDGE_S:.6e}", "0",
                   f"{fall:.6e}", "0", f"{fall + EDGE_S:.6e}", "{vdd}"]
    lines = [f"{name} {node} 0 pwl({' '.join(values[:8])}"]
    for i in range(8, len(values), 8):
        lines.append("+ " + " ".join(values[i:i + 8]))
    lines[-1] += ")"
    return lines


def enable_source(cycles, rows):
    """The pump enable's complement: low while the pump is on, stepped up once before the off cycles."""
    states = [cycle.pump_on for cycle in cycles]
    if all(states):
        return ["Vcp_enb cp_enb 0 0"]
    first_off = states.index(0)
    if any(states[first_off:]) or first_off == 0:
        raise WaveError("the pump-off cycles must follow every pump-on cycle")
    step = (rows[first_off - 1]["stop"] + rows[first_off]["early"]) / 2
    return [f"Vcp_enb cp_enb 0 pwl(0 0 {step:.6e} 0 {step + EDGE_S:.6e} {{vdd}})"]


def one_line(lines, pattern, what):
    found = [i for i, line in enumerate(lines) if re.match(pattern, line)]
    if len(found) != 1:
        raise WaveError(f"the template needs one {what} line, found {len(found)}")
    return found[0]


def load_block(lines):
    """First and last line index of the template's DAC and bias block, which ends at a blank line."""
    first = one_line(lines, re.escape(LOAD_HEAD) + r"\s*$", f"'{LOAD_HEAD}'")
    for last in range(first + 1, len(lines)):
        if not lines[last].strip():
            return first, last - 1
    raise WaveError("the DAC and bias block of the template has no end")


def load_deck(template, header, netlist):
    """The template with the DAC and bias, solved at rest and driven at vctl by a small current.

    It prints dac_a, the DAC's current into vctl, vctl_v, the voltage of vctl, and dac_s and
    dac_f, the conductance and capacitance that the DAC and bias present at vctl at LOAD_FREQ_HZ.
    """
    lines = template.splitlines()
    run = one_line(lines, r"^tran \S+ \S+$", "'tran STEP STOP'")
    sense = one_line(lines, r"^Vdac_out dac_out vctl 0$", "'Vdac_out dac_out vctl 0'")

    # Read the operating point that the admittance run keeps
    # A separate op before the ac run solved the same point again, at twice the CPU time (5 s
    # against 11 s at tt), and printed the same four values.
    lines[run:run + 1] = [
        "option keepopinfo",
        f"ac lin 1 {LOAD_FREQ_HZ:g} {LOAD_FREQ_HZ:g}",
        "let admittance = -i(vdac_out) / v(vctl)",
        "let dac_s = real(admittance)",
        f"let dac_f = imag(admittance) / {2 * math.pi * LOAD_FREQ_HZ:.9e}",
        'echo "dac_s = $&dac_s"',
        'echo "dac_f = $&dac_f"',
        "setplot op1",
        "let dac_a = i(vdac_out)",
        "let vctl_v = v(vctl)",
        'echo "dac_a = $&dac_a"',
        'echo "vctl_v = $&vctl_v"']
    lines[sense + 1:sense + 1] = ["Iprobe 0 vctl dc 0 ac 1"]
    title = "* DAC and bias equivalent at vctl"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def dac_load(corner, template):
    """(current, vctl, conductance, capacitance) of the DAC and bias at vctl's operating point."""
    folder = spice.prepare(corner.folder / "load")
    deck = folder / "load.sp"
    deck.write_text(load_deck(template, corner.header, corner.netlist))
    names = ["dac_a", "vctl_v", "dac_s", "dac_f"]
    found = spice.values(spice.run(deck, folder), names)
    load = tuple(found[name] for name in names)
    check_load(load)
    return load


def check_load(load):
    if len(load) != 4 or not all(isinstance(value, float) and math.isfinite(value) and value > 0
                                 for value in load):
        raise WaveError(f"DAC load {load!r} is not a positive current, vctl, conductance and "
                        "capacitance")


def run_deck(template, header, netlist, name, cycles, vdd, load, max_step=None, edges_at=None):
    """One run's deck: the corner and the cells, then the template with this run's cycles.

    load is the (current, vctl, conductance, capacitance) that stands in for the DAC and bias. Every
    measured cycle k prints charge_k, its charge in its window. edges_at, when given, is the index
    of a cycle whose UP and DN edges are printed at half the supply.
    """
    rows = schedule(cycles)
    lines = template.splitlines()
    check_load(load)
    current, vctl_v, conductance, capacitance = load
    first, last = load_block(lines)
    lines[first:last + 1] = [
        "* DAC and bias equivalent at vctl",
        f"Idac vdd_aux vctl {current:.6e}",
        f"Rdac vctl dac_rest {1 / conductance:.6e}",
        f"Vdac_rest dac_rest 0 {vctl_v:.6e}",
        f"Cdac vctl 0 {capacitance:.6e}"]
    ref = one_line(lines, r"^Vref_src ref_src 0 ", "'Vref_src ref_src 0 ...'")
    fb = one_line(lines, r"^Vfb_src fb_src 0 ", "'Vfb_src fb_src 0 ...'")
    enable = one_line(lines, r"^Vcp_enb cp_enb 0 ", "'Vcp_enb cp_enb 0 ...'")
    run = one_line(lines, r"^tran \S+ \S+$", "'tran STEP STOP'")
    pre = (PRE_PULSE_S, PRE_PULSE_S + 0.2e-9)
    stop = rows[-1]["stop"]
    # Keep only the vectors that the measurements read
    # ngspice otherwise stores every node at every step. A 10 ns check gave the same charges
    # to six digits and ran about 5% faster.
    control = ["save i(vcharge) v(up) v(dn)",
               f"tran {PRINT_STEP} {stop:.6e} 0 {max_step or MAX_STEP}"]
    for k, (cycle, row) in enumerate(zip(cycles, rows)):
        if cycle.measured:
            control += [f"meas tran charge_{k} integ i(vcharge) from={row['start']:.6e} "
                        f"to={row['stop']:.6e}",
                        f'echo "charge_{k} = $&charge_{k}"']
    if edges_at is not None:
        row = rows[edges_at]
        for signal in ("up", "dn"):
            for edge in ("rise", "fall"):
                control += [f"meas tran {signal}_{edge} when v({signal})={vdd / 2:.4f} {edge}=1 "
                            f"from={row['start']:.6e} to={row['stop']:.6e}",
                            f'echo "{signal}_{edge} = $&{signal}_{edge}"']
    control += ["let end_time = time[length(time) - 1]", 'echo "end_time = $&end_time"']
    lines[run:run + 1] = control
    lines[enable:enable + 1] = enable_source(cycles, rows)
    lines[fb:fb + 1] = clock_source("Vfb_src", "fb_src",
                                    [pre] + [(row["fb"], row["fb_fall"]) for row in rows])
    lines[ref:ref + 1] = clock_source("Vref_src", "ref_src",
                                      [pre] + [(row["ref"], row["ref"] + PERIOD_S / 2)
                                               for row in rows])
    title = f"* detector and pump charge, run {name} of {sum(c.measured for c in cycles)} points"
    return "\n".join([title, f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


def run_one(corner, template, name, cycles, load):
    """Simulate one run in its own folder and return its rows and, for the run holding zero,
    its UP and DN edges.

    ngspice at times stops on a too-small step where it lands on a source corner. Such a run
    is repeated once with the internal step capped at RETRY_STEP, which moves its time points.
    """
    folder = spice.prepare(corner.folder / name)
    zero = [k for k, c in enumerate(cycles) if c.measured and c.pump_on and c.dt == 0]
    edges_at = zero[0] if zero else None
    deck = folder / "run.sp"
    deck.write_text(run_deck(template, corner.header, corner.netlist, name, cycles, corner.vdd,
                             load, edges_at=edges_at))
    try:
        log = spice.run(deck, folder)
    except spice.SpiceError as error:
        if "timestep too small" not in str(error):
            raise
        print(f"run {name} stopped on a too-small step, running it again with a {RETRY_STEP} "
              "step cap", flush=True)
        deck = folder / "run_retry.sp"
        deck.write_text(run_deck(template, corner.header, corner.netlist, name, cycles,
                                 corner.vdd, load, RETRY_STEP, edges_at))
        log = spice.run(deck, folder)
    measured = [k for k, c in enumerate(cycles) if c.measured]
    names = [f"charge_{k}" for k in measured] + ["end_time"]
    if edges_at is not None:
        names += ["up_rise", "up_fall", "dn_rise", "dn_fall"]
    found = spice.values(log, names)
    windows = schedule(cycles)
    rows = [(cycles[k].dt, cycles[k].high, cycles[k].pump_on, found[f"charge_{k}"],
             windows[k]["start"], windows[k]["stop"], found["end_time"]) for k in measured]
    edges = ({key: found[key] for key in ("up_rise", "up_fall", "dn_rise", "dn_fall")}
             if edges_at is not None else None)
    return rows, edges


def sweep(corner, workers=WORKERS, near_only=False):
    """Run every run, at most workers at a time, and return the rows and the zero-error edges.

    The DAC and bias are solved first, and their equivalent at vctl stands in for them in every
    run. The first failure cancels the runs not yet started and is raised.
    """
    template = TEMPLATE.read_text()
    plan = runs(sweep_points(), near_only)
    rows, edges = [], None
    start = time.monotonic()

    # Solve the DAC and bias
    load = dac_load(corner, template)
    print(f"DAC and bias at vctl {load[1]:.4f} V: {load[0] * 1e6:.3f} uA, {load[2] * 1e6:.3f} uS, "
          f"{load[3] * 1e15:.2f} fF after {time.monotonic() - start:.0f} s", flush=True)

    # Run the charge runs
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = {pool.submit(run_one, corner, template, name, cycles, load): name
                for name, cycles in plan}
        try:
            for job in as_completed(jobs):
                found, zero_edges = job.result()
                rows += found
                edges = zero_edges or edges
                print(f"run {jobs[job]}: {len(found)} points after "
                      f"{time.monotonic() - start:.0f} s", flush=True)
        except BaseException:
            for job in jobs:
                job.cancel()
            raise
    rows.sort(key=lambda row: (-row[2], row[1] != NOMINAL_HIGH_S, row[0]))
    for dt, high, pump_on, charge, *_ in rows:
        print(f"  {dt * 1e12:8g} ps, high time {high * 1e9:g} ns, pump {'on' if pump_on else 'off'}: "
              f"{charge * 1e15:.5f} fC", flush=True)
    return rows, edges


def write_charge(path, rows):
    lines = ["* dt_s fb_high_s pump_on charge_c start_s stop_s end_s"]
    lines += [f"{dt:.9e} {high:.9e} {pump_on:d} {charge:.9e} {start:.9e} {stop:.9e} {end:.9e}"
              for dt, high, pump_on, charge, start, stop, end in rows]
    Path(path).write_text("\n".join(lines) + "\n")


def read_charge(path):
    """Rows of (dt, divided-clock high time, pump on, charge) from the sweep's charge file.

    Every window must be WINDOW_S long and its run must have reached the window's end, so a
    transient that ngspice cut short fails here.
    """
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise WaveError(f"{path}: {error}") from None
    rows = []
    for number, line in enumerate(text.splitlines(), start=1):
        if not line.strip() or line.startswith("*"):
            continue
        fields = line.split()
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise WaveError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != 7 or not all(math.isfinite(value) for value in values):
            raise WaveError(f"{path}:{number}: expected seven finite numbers, got {line!r}")
        if values[2] not in (0, 1):
            raise WaveError(f"{path}:{number}: pump_on is {fields[2]}, not 0 or 1")
        start, stop, end = values[4:]
        if abs(stop - start - WINDOW_S) > 1e-15:
            raise WaveError(f"{path}:{number}: window of {stop - start:g} s, not {WINDOW_S:g} s")
        if end < stop * (1 - 1e-6):
            raise WaveError(f"{path}:{number}: run stopped at {end:g} s, not {stop:g} s")
        rows.append(values[:4])
    if not rows:
        raise WaveError(f"{path}: no charge rows")
    return np.array(rows)


def linear_window(dt, low_s=LINEAR_LOW_S, high_s=LINEAR_HIGH_S):
    """Mask of the points inside the linearity range, both signs."""
    size = np.abs(np.asarray(dt, dtype=float))
    return (size >= low_s * (1 - 1e-9)) & (size <= high_s * (1 + 1e-9))


def gain_slope(dt, charge, low_s=LINEAR_LOW_S, high_s=LINEAR_HIGH_S):
    """Least-squares slope through zero of charge against dt over the linearity range."""
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    inside = linear_window(dt, low_s, high_s)
    if np.count_nonzero(dt[inside] > 0) < 2 or np.count_nonzero(dt[inside] < 0) < 2:
        raise WaveError("the linearity range needs two points of each sign")
    return float(np.sum(dt[inside] * charge[inside]) / np.sum(dt[inside] ** 2))


def gain_error(dt, charge, slope, low_s=LINEAR_LOW_S, high_s=LINEAR_HIGH_S):
    """Largest abs(Q/(K dt) - 1) over the linearity range."""
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    inside = linear_window(dt, low_s, high_s)
    if not np.any(inside):
        raise WaveError("no point inside the linearity range")
    if not slope > 0:
        raise WaveError(f"gain {slope:g} C/s is not positive, the charge has the wrong sign")
    return float(np.max(np.abs(charge[inside] / (slope * dt[inside]) - 1)))


def reversals(dt, charge):
    """Steps, in order of dt, where the charge fails to rise."""
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    if dt.size < 2:
        raise WaveError("need two points to look for reversals")
    if np.unique(dt).size != dt.size:
        raise WaveError("repeated phase errors in one sweep")
    order = np.argsort(dt)
    return int(np.count_nonzero(np.diff(charge[order]) <= 0))


def small_slope(dt, charge, span_s=SMALL_SPAN_S):
    """Least-squares slope, with offset, of charge against dt within plus and minus span_s."""
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    inside = np.abs(dt) <= span_s * (1 + 1e-9)
    if np.count_nonzero(inside) < 3:
        raise WaveError(f"need three points within {span_s:g} s")
    slope, _ = np.polyfit(dt[inside], charge[inside], 1)
    return float(slope)


def off_charge(dt, charge, size_s=OFF_SIZE_S):
    """Larger absolute charge of the two pump-off runs at plus and minus size_s."""
    dt = np.asarray(dt, dtype=float)
    charge = np.asarray(charge, dtype=float)
    worst = 0.0
    for target in (size_s, -size_s):
        match = np.isclose(dt, target, rtol=1e-6, atol=0)
        if np.count_nonzero(match) != 1:
            raise WaveError(f"need one pump-off run at {target:g} s, found {np.count_nonzero(match)}")
        worst = max(worst, float(np.abs(charge[match][0])))
    return worst


def zero_charge(dt, charge):
    """Charge of the one point at zero phase error."""
    dt = np.asarray(dt, dtype=float)
    at_zero = np.isclose(dt, 0, rtol=0, atol=1e-15)
    if np.count_nonzero(at_zero) != 1:
        raise WaveError(f"need one point at zero, found {np.count_nonzero(at_zero)}")
    return float(np.asarray(charge, dtype=float)[at_zero][0])


def overlap(up_rise, up_fall, dn_rise, dn_fall):
    """Time during which UP and DN are both high: the earlier fall less the later rise."""
    times = (up_rise, up_fall, dn_rise, dn_fall)
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in times):
        raise WaveError(f"edge times {times!r} are not all finite numbers")
    if up_fall <= up_rise or dn_fall <= dn_rise:
        raise WaveError(f"a pulse falls before it rises: UP {up_rise:g} to {up_fall:g} s, "
                        f"DN {dn_rise:g} to {dn_fall:g} s")
    width = min(up_fall, dn_fall) - max(up_rise, dn_rise)
    if width < 0:
        raise WaveError(f"UP and DN do not overlap at zero phase error ({width:g} s)")
    return width


def match(up_a, down_a):
    """Difference of the up and down currents' sizes as a share of their mean.

    up_a is the current into vctl with UP asserted, and down_a with DN asserted, so up_a must
    be positive and down_a negative.
    """
    if not (math.isfinite(up_a) and math.isfinite(down_a)):
        raise WaveError(f"pump currents {up_a!r} and {down_a!r} are not finite")
    if not (up_a > 0 > down_a):
        raise WaveError(f"up current {up_a:g} A and down current {down_a:g} A have the wrong signs")
    return (up_a + down_a) / ((up_a - down_a) / 2)


def pump_deck(header, netlist, vdd, vctl_v, margin_v=COMPLIANCE_V, trim=TRIM):
    """The pump alone on a vctl source, run idle, with UP and with DN asserted.

    vctl sits at vctl_v from the operating point and steps up by margin_v at STEP_AT_S. The
    pump's sense filter holds its current for tens of ns, so the reading just after the step
    shows the output's compliance at a fixed current, as in a pulse.
    """
    bits = [(trim >> i) & 1 for i in range(4)]
    high = vctl_v + margin_v
    lines = ["* pump up and down currents", f".include {header}", f".include {netlist}",
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}"]
    lines += [f"Vtrim{i} trim{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(bits)]
    lines += ["Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}",
              "Xcp up upb dn dnb en trim0 trim1 trim2 trim3 cp_out vdd 0 cp",
              "Vcharge cp_out vctl 0",
              f"Vvctl vctl 0 pwl(0 {vctl_v:.4f} {STEP_AT_S:.4e} {vctl_v:.4f} "
              f"{STEP_AT_S + EDGE_S:.4e} {high:.4f})",
              ".options rshunt=1e10", ".control", "set noaskquit"]
    sides = (("idle", ()), ("up", (f"alter Vup dc={vdd}", "alter Vupb dc=0")),
             ("down", ("alter Vup dc=0", f"alter Vupb dc={vdd}", f"alter Vdn dc={vdd}",
                       "alter Vdnb dc=0")))
    for side, alters in sides:
        lines += list(alters)
        lines += [f"tran 5p {READ_AT_S + 2 * EDGE_S:.4e}",
                  f"meas tran {side}_0 find i(vcharge) at={STEP_AT_S - 10e-12:.4e}",
                  f"meas tran {side}_1 find i(vcharge) at={READ_AT_S:.4e}",
                  f'echo "{side}_0 = $&{side}_0"', f'echo "{side}_1 = $&{side}_1"']
    lines += [f'echo "{spice.DONE}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def pump_currents(corner, vctl_v, margin_v=COMPLIANCE_V):
    """(up, down) currents at vctl_v and margin_v above it, each less the idle current."""
    folder = spice.prepare(corner.folder / "pump")
    deck = folder / "pump.sp"
    deck.write_text(pump_deck(corner.header, corner.netlist, corner.vdd, vctl_v, margin_v))
    names = [f"{side}_{k}" for k in range(2) for side in ("idle", "up", "down")]
    found = spice.run_with_retries(deck, folder, (("KLU", {".options ": ".options klu "}),),
                                   read=lambda log: spice.values(log, names))
    return [(found[f"up_{k}"] - found[f"idle_{k}"], found[f"down_{k}"] - found[f"idle_{k}"])
            for k in range(2)]


def figures(rows, nominal_high_s=NOMINAL_HIGH_S):
    """Bench figures from the charge rows.

    K, reversals, points and the small-error slope come from the sweep at the nominal high
    time with the pump on. The gain error also covers the repeated ends at other high times.
    The pump-off runs give only the off charge.
    """
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise WaveError(f"charge rows need four columns, got shape {rows.shape}")
    on = rows[:, 2] == 1
    off = rows[:, 2] == 0
    nominal = on & np.isclose(rows[:, 1], nominal_high_s, rtol=1e-6, atol=0)
    ends = on & ~nominal
    dt, charge = rows[nominal, 0], rows[nominal, 3]
    at_zero = zero_charge(dt, charge)
    slope = gain_slope(dt, charge)
    worst = gain_error(dt, charge, slope)
    if np.any(ends):
        worst = max(worst, gain_error(rows[ends, 0], rows[ends, 3], slope))
    leak = off_charge(rows[off, 0], rows[off, 3])
    return {
        "gain_err_pct": 100 * worst,
        "reversals": reversals(dt, charge),
        "points": int(dt.size),
        "k_fc_per_ps": slope * 1e15 * 1e-12,
        "slope_small_ratio": small_slope(dt, charge) / slope,
        "off_charge_fc": leak * 1e15,
        "off_charge_ratio": leak / (slope * OFF_SIZE_S),
        "zero_charge_fc": at_zero * 1e15,
    }


def near_figures(rows, nominal_high_s=NOMINAL_HIGH_S):
    """The figures that the points within NEAR_SPAN_S give alone."""
    rows = np.asarray(rows, dtype=float)
    if rows.ndim != 2 or rows.shape[1] != 4:
        raise WaveError(f"charge rows need four columns, got shape {rows.shape}")
    nominal = (rows[:, 2] == 1) & np.isclose(rows[:, 1], nominal_high_s, rtol=1e-6, atol=0)
    dt, charge = rows[nominal, 0], rows[nominal, 3]
    return {"reversals": reversals(dt, charge), "points": int(dt.size),
            "zero_charge_fc": zero_charge(dt, charge) * 1e15}


def main():
    corner = spice.Corner.from_env()
    near_only = os.environ.get("WEFT_PFDCP_POINTS", "all") == "near"
    if os.environ.get("WEFT_PFDCP_POINTS", "all") not in ("all", "near"):
        raise WaveError("WEFT_PFDCP_POINTS must be all or near")
    plan = runs(sweep_points(), near_only)
    print(f"pfdcp at {corner.name}: {sum(c.measured for _, cycles in plan for c in cycles)} "
          f"points in {len(plan)} runs on {WORKERS} workers", flush=True)
    start = time.monotonic()

    # Measure the pump currents at the top of the loop's vctl range and above it
    (up_high, down_high), (up_margin, down_margin) = pump_currents(corner, VCTL_HIGH_V)
    print(f"pump at vctl {VCTL_HIGH_V:.3f} V: up {up_high * 1e6:.3f} uA, down "
          f"{down_high * 1e6:.3f} uA; at {VCTL_HIGH_V + COMPLIANCE_V:.3f} V on the same current: "
          f"up {up_margin * 1e6:.3f} uA, down {down_margin * 1e6:.3f} uA", flush=True)

    # Sweep the phase error
    rows, edges = sweep(corner, near_only=near_only)
    path = corner.folder / CHARGE_FILE
    write_charge(path, rows)
    print(f"sweep took {(time.monotonic() - start) / 60:.2f} min and "
          f"{spice.cpu_minutes():.2f} CPU min, charge rows in {path}", flush=True)
    if edges is None:
        raise WaveError("no run printed the edges at zero phase error")
    print("edges at zero: " + ", ".join(f"{key} {value * 1e9:.4f} ns" for key, value in edges.items()),
          flush=True)
    results = (near_figures if near_only else figures)(read_charge(path))
    results["overlap_ps"] = overlap(**edges) * 1e12
    results["updn_vctl_v"] = VCTL_HIGH_V
    results["updn_match_pct"] = 100 * match(up_high, down_high)
    results["updn_match_margin_pct"] = 100 * match(up_margin, down_margin)
    results["cpu_minutes"] = spice.cpu_minutes()
    for name, value in results.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"pfdcp failed: {error}", file=sys.stderr)
        sys.exit(1)
