"""Pump and detector matching."""

import math
import re
import time
from pathlib import Path

import numpy as np

from weft import spice
from weft.dac import unfold
from weft.flop import draw_offsets, element, subcircuit, transistor_count, with_mismatch
from weft.wave import WaveError

SEEDS = 30
SIGMA_MV = 15.0
TRIM = 8
RSHUNT = 1e10
JUNCTION = ("asej", "adej", "psej", "pdej")
FINS = re.compile(r"\bnfin=(\d+)\b", re.I)

# Clock of the zero-error run
# Both detector inputs of a copy come from one source through drivers of their own, so only
# the copy's own offsets part their edges. The operating point holds every detector at rest,
# which takes the place of an early pulse. On five seeds at tt the charges moved by at most
# 0.007 fC against a run with one, and nothing but the idle current reached vctl from 0.2 ns
# after the edge to 1.4 ns. So the window ends there, and the idle current stands for the rest
# of the reference period.
# The edge comes 20 ps after the start, since nothing moves before it. Against the edge at
# 0.1 ns and a 0.32 ns window, all 30 seeds at tt (vctl 0.4044 V) gave every charge figure
# within 2e-6 fC and the same worst seed, and ngspice timed the transient at 232 s, not 387.
EDGE_S = 20e-12
RISE_S = 0.02e-9
WINDOW_S = 0.24e-9
PERIOD_S = 3.2e-9

# Time step of the zero-error run
# Against a 1 ps cap, five seeds at tt moved by 0.005 to 0.012 fC, nearly alike on every seed,
# and a 3 ps cap moved them by a further 0.005 to 0.016 fC.
PRINT_STEP = "2p"
MAX_STEP = "2p"
CURRENT_FILE = "currents.sp"
CHARGE_FILE = "charge.sp"


def split_fins(lines):
    """The subcircuit with every transistor of nfin=N written as N one-fin transistors.

    Each fin takes 1/N of the drawn junction areas and perimeters, so the copies together load
    their nodes as the drawn device does. The middle node of a stack of equal devices is split
    with it, as N separate stacks in layout would be.
    """
    out = [lines[0]]
    for line in lines[1:-1]:
        body = re.split(r"[;$]", line, maxsplit=1)[0].rstrip()
        if element(body) not in ("N", "M"):
            out.append(line)
            continue
        found = FINS.findall(body)
        if len(found) != 1:
            raise spice.SpiceError(f"{body.split()[0]} gives nfin {len(found)} times")
        fins = int(found[0])
        if fins < 1:
            raise spice.SpiceError(f"{body.split()[0]} has nfin={fins}")
        if fins == 1:
            out.append(body)
            continue
        if re.search(r"\bm=", body, re.I):
            raise spice.SpiceError(f"{body.split()[0]} gives both nfin and m")
        words = []
        for word in body.split():
            key, _, value = word.partition("=")
            if key.lower() == "nfin":
                word = "nfin=1"
            elif key.lower() in JUNCTION:
                word = f"{key}={float(value) / fins:.6g}"
            words.append(word)
        out.append(" ".join(words + [f"m={fins}"]))
    out.append(lines[-1])
    return unfold(out)


def seeded_cells(text, names, seeds=SEEDS, sigma_mv=SIGMA_MV):
    """Per copy, the split subcircuits of names, copy 0 as drawn and copy n with seed n.

    Seed n draws one offset a transistor over the cells in the order of names, so the pump of
    seed n is the same whether or not the detector joins it.
    """
    cells = [split_fins(subcircuit(text, name)) for name in names]
    counts = [transistor_count(cell) for cell in cells]
    copies = [[with_mismatch(cell, f"{name}_drawn", []) for name, cell in zip(names, cells)]]
    for seed in range(1, seeds + 1):
        offsets = draw_offsets(seed, sum(counts), sigma_mv * 1e-3)
        parts = np.split(offsets, np.cumsum(counts)[:-1])
        copies.append([with_mismatch(cell, f"{name}_seed{seed}", part)
                       for name, cell, part in zip(names, cells, parts)])
    return copies, counts


def trim_sources(trim):
    bits = [(trim >> i) & 1 for i in range(4)]
    return [f"Vtrim{i} trim{i} 0 {{vdd*{bit}}}" for i, bit in enumerate(bits)]


def current_deck(header, netlist, copies, vctl_v, trim=TRIM, charge_file=CHARGE_FILE):
    """Every copy's pump on one held vctl, solved idle, with UP and with DN asserted.

    Copy k prints idle_k, up_k and down_k, the currents into vctl. The control block then
    loads the zero-error circuit from charge_file, so that one ngspice run serves both.
    """
    lines = [f"* pump currents of the drawn pump and {len(copies) - 1} seeds",
             f".include {header}", f".include {netlist}"]
    for cells in copies:
        lines += cells[0]
    lines += ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", f"Vvctl vctl 0 {vctl_v:.6f}",
              "Vup up 0 0", "Vupb upb 0 {vdd}", "Vdn dn 0 0", "Vdnb dnb 0 {vdd}"]
    lines += trim_sources(trim)
    for k, cells in enumerate(copies):
        lines += [f"Xcp{k} up upb dn dnb en trim0 trim1 trim2 trim3 out{k} vdd 0 "
                  f"{cells[0][0].split()[1]}",
                  f"Vout{k} out{k} vctl 0"]

    # Go straight to gmin stepping for each operating point
    # The direct solve of these pumps fails and gmin stepping then finds the point, so noopiter
    # skips about 100 idle iterations a side. The three solves at tt took 448 iterations against
    # 751 for three seeds, and 88 s against 111 s for 30 seeds, with every current the same to
    # six digits.
    lines += [f".options klu rshunt={RSHUNT:g} noopiter", ".control", "set noaskquit"]
    sides = (("idle", ()),
             ("up", ("alter Vup dc={vdd}", "alter Vupb dc=0")),
             ("down", ("alter Vup dc=0", "alter Vupb dc={vdd}", "alter Vdn dc={vdd}",
                       "alter Vdnb dc=0")))
    for side, alters in sides:
        lines += list(alters) + ["op"]
        for k in range(len(copies)):
            lines += [f"let {side}_{k} = i(vout{k})", f'echo "{side}_{k} = $&{side}_{k}"']
    lines += [f"source {charge_file}", f'echo "{spice.DONE}"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def charge_deck(header, netlist, copies, vctl_v, trim=TRIM):
    """Every copy's detector and pump on one held vctl, both inputs on one clock edge.

    Copy k prints charge_k, its charge into vctl over the window that holds the edge.
    """
    lines = [f"* detector and pump charge at zero phase error, drawn and {len(copies) - 1} seeds",
             f".include {header}", f".include {netlist}",
             ".subckt drive in out vdd vss",
             "Np out in vdd vdd pmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 "
             "pdej=1.22e-07  ; as the pfdcp bench's clock driver",
             "Nn out in vss vss nmos_rvt l=20n nfin=2 asej=1.84e-15 adej=1.84e-15 psej=1.22e-07 "
             "pdej=1.22e-07  ; as the pfdcp bench's clock driver",
             ".ends drive"]
    for cells in copies:
        lines += cells[0] + cells[1]
    lines += ["Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", f"Vvctl vctl 0 {vctl_v:.6f}",
              f"Vclock clock_src 0 pwl(0 {{vdd}} {RISE_S:.6e} {{vdd}} {RISE_S + EDGE_S:.6e} 0)"]
    lines += trim_sources(trim)
    rest = []
    for k, cells in enumerate(copies):
        lines += [f"Xdrive_ref{k} clock_src ref{k} vdd 0 drive",
                  f"Xdrive_fb{k} clock_src fb{k} vdd 0 drive",
                  f"Xpfd{k} ref{k} fb{k} up{k} upb{k} dn{k} dnb{k} vdd 0 {cells[1][0].split()[1]}",
                  f"Xcp{k} up{k} upb{k} dn{k} dnb{k} en trim0 trim1 trim2 trim3 out{k} vdd 0 "
                  f"{cells[0][0].split()[1]}",
                  f"Vout{k} out{k} vctl 0"]
        lines += [f"Cw_{node}{k} {node}{k} 0 {{cwire*cfac}}"
                  for node in ("ref", "fb", "up", "upb", "dn", "dnb")]
        rest += [f"v(xpfd{k}.qu)=0", f"v(xpfd{k}.qd)=0", f"v(xpfd{k}.up_s)={{vdd}}",
                 f"v(xpfd{k}.dn_s)={{vdd}}", f"v(xpfd{k}.up_x)={{vdd}}",
                 f"v(xpfd{k}.dn_x)={{vdd}}"]

    # Hold every detector at rest for the operating point
    # Each half's state node and keeper form a latch with two solutions. With these nodes as
    # guesses alone, gmin and source stepping failed on six copies, so they are held.
    lines += [".ic " + " ".join(rest[i:i + 6]) for i in range(0, len(rest), 6)]
    lines += [f".options klu method=gear rshunt={RSHUNT:g}", ".control",
              f"tran {PRINT_STEP} {WINDOW_S:.6e} 0 {MAX_STEP}"]
    for k in range(len(copies)):
        lines += [f"meas tran charge_{k} integ i(vout{k}) from=0 to={WINDOW_S:.6e}",
                  f'echo "charge_{k} = $&charge_{k}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def read_log(log, copies):
    """(idle, up, down, window charge) arrays, one value a copy, from the run's log."""
    names = [f"{kind}_{k}" for kind in ("idle", "up", "down", "charge") for k in range(copies)]
    found = spice.values(log, names)
    return tuple(np.array([found[f"{kind}_{k}"] for k in range(copies)])
                 for kind in ("idle", "up", "down", "charge"))


def figures(idle_a, up_a, down_a, window_c, ictl_a, period_s=PERIOD_S, window_s=WINDOW_S):
    """Matching figures from each copy's currents and charge, copy 0 drawn and copy n seed n.

    The pump ratio is the mean size of the up and down currents, each less the idle current,
    over I_ctl. The up and down match is their difference over that mean. The net charge at
    zero phase error is the window's charge plus the idle current over the rest of the period.
    """
    arrays = [np.asarray(value, dtype=float) for value in (idle_a, up_a, down_a, window_c)]
    if len({array.shape for array in arrays}) != 1 or arrays[0].ndim != 1:
        raise WaveError(f"copies disagree in shape: {[array.shape for array in arrays]}")
    if arrays[0].size < 3:
        raise WaveError(f"{arrays[0].size} copies, which hold fewer than two seeds")
    if not all(np.all(np.isfinite(array)) for array in arrays):
        raise WaveError("a copy's current or charge is not finite")
    if not (math.isfinite(ictl_a) and ictl_a > 0):
        raise WaveError(f"I_ctl {ictl_a!r} is not a positive current")
    idle, up, down, window = arrays
    up, down = up - idle, down - idle
    wrong = np.nonzero(~((up > 0) & (down < 0)))[0]
    if wrong.size:
        raise WaveError(f"copy {wrong[0]}: up {up[wrong[0]]:g} A and down {down[wrong[0]]:g} A "
                        "have the wrong signs")
    ratio = (up - down) / 2 / ictl_a
    match = (up + down) / ((up - down) / 2)
    charge = window + idle * (period_s - window_s)

    # Pick the seeds at the ends of each spread
    seeds = slice(1, None)
    low, high = int(np.argmin(ratio[seeds])) + 1, int(np.argmax(ratio[seeds])) + 1
    farthest = int(np.argmax(np.abs(np.log(ratio[seeds] / ratio[0])))) + 1
    worst_match = int(np.argmax(np.abs(match[seeds]))) + 1
    worst_charge = int(np.argmax(np.abs(charge[seeds]))) + 1
    return {
        "matching_seeds": ratio.size - 1,
        "pump_ratio_drawn": float(ratio[0]),
        "pump_ratio_sigma_pct": float(100 * np.std(ratio[seeds], ddof=1) / np.mean(ratio[seeds])),
        "pump_ratio_low": float(ratio[low]),
        "pump_ratio_low_seed": low,
        "pump_ratio_high": float(ratio[high]),
        "pump_ratio_high_seed": high,
        "pump_ratio_worst": float(ratio[farthest]),
        "pump_ratio_worst_seed": farthest,
        "updown_match_drawn_pct": float(100 * match[0]),
        "updown_match_sigma_pct": float(100 * np.std(match[seeds], ddof=1)),
        "updown_match_worst_pct": float(100 * match[worst_match]),
        "updown_match_worst_seed": worst_match,
        "zero_error_charge_drawn_fc": float(charge[0] * 1e15),
        "zero_error_charge_sigma_fc": float(np.std(charge[seeds], ddof=1) * 1e15),
        "zero_error_charge_worst_fc": float(charge[worst_charge] * 1e15),
        "zero_error_charge_worst_seed": worst_charge,
    }


def measure(corner, folder, vctl_v, ictl_a, seeds=SEEDS):
    """Matching figures of the drawn pump and detector and of each seed, in one ngspice run."""
    started = time.monotonic()
    folder = spice.prepare(folder)
    copies, counts = seeded_cells(Path(corner.netlist).read_text(), ("cp", "pfd"), seeds)
    print(f"matching at {corner.name}: {counts[0]} pump and {counts[1]} detector transistors a "
          f"copy after splitting into fins, {seeds} seeds of {SIGMA_MV:g} mV, vctl "
          f"{vctl_v:.4f} V, trim {TRIM}", flush=True)
    (folder / CHARGE_FILE).write_text(charge_deck(corner.header, corner.netlist, copies, vctl_v))
    deck = folder / CURRENT_FILE
    deck.write_text(current_deck(corner.header, corner.netlist, copies, vctl_v))
    idle, up, down, window = read_log(spice.run(deck, folder), len(copies))
    print(f"matching run took {(time.monotonic() - started) / 60:.2f} min", flush=True)
    for k in range(len(copies)):
        print(f"  {'drawn' if k == 0 else f'seed {k}'}: up {(up[k] - idle[k]) * 1e6:.3f} uA, "
              f"down {(down[k] - idle[k]) * 1e6:.3f} uA, window charge "
              f"{window[k] * 1e15:+.4f} fC", flush=True)
    return figures(idle, up, down, window, ictl_a)
