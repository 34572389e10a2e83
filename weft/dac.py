"""DAC steps under mismatch."""

import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

from weft import decks, spice
from weft.flop import draw_offsets, element, subcircuit, transistor_count, with_mismatch
from weft.wave import WaveError

CELL = "dac"
RING = "ring"
BITS = 10
CODES = 2 ** BITS
LOCK_CODE = 460
SEEDS = 30
SIGMA_MV = 15.0
REPORT_CODES = (0, LOCK_CODE, CODES - 1)
SPOT_CODES = (0, 31, 32, LOCK_CODE, 511, 512, CODES - 1)
SPOT_LIMIT_LSB = 0.1
RSHUNT = 1e10

# Solver order for the operating points
# The spot decks start with the sparse solver, because at ss the drawn DAC and seed 9 at
# code 511 found no operating point with KLU and its transient fallback ran for minutes,
# while the sparse solver needed gmin stepping alone.
SENSE_RETRIES = (("the sparse solver", {" klu ": " "}),)
SPOT_RETRIES = (("KLU", {".options rshunt": ".options klu rshunt"}),)

# Cell decode: binary bit b steers with code bit b, unary cell i with code[9:5] >= i
BINARY = 5
UNARY = 2 ** (BITS - BINARY) - 1
SOURCES = [f"bit{bit}" for bit in range(BINARY)] + [f"cell{i}" for i in range(1, UNARY + 1)]
STEER = re.compile(r"nsteer(?:(\d+)|_cell(\d+))$")
DUMP = re.compile(r"ndump(?:(\d+)|_cell(\d+))$")


MULTIPLIER = re.compile(r"\s+m=(\d+)\b", re.I)


def multiplier(body):
    """The m of a device line's body (1 when none is given)."""
    found = MULTIPLIER.findall(body)
    if len(found) > 1:
        raise spice.SpiceError(f"{body.split()[0]} gives m more than once")
    count = int(found[0]) if found else 1
    if count < 1:
        raise spice.SpiceError(f"{body.split()[0]} has m={count}")
    return count


def unfold(lines):
    """The subcircuit with every transistor of m=k written as k separate transistors.

    A node that only transistors of the same m=k touch, and that is not a port, is a middle node
    of those stacks, so copy j of each transistor gets its own copy j of the node. Other nodes
    stay shared. A capacitor on such a node is split evenly over its copies. Each copy can then
    take its own threshold offset, as k separate stacks in layout would.
    """
    ports = set(word.lower() for word in lines[0].split()[2:])
    bodies = [re.split(r"[;$]", line, maxsplit=1)[0].rstrip() for line in lines[1:-1]]
    counts = {}
    for body in bodies:
        kind = element(body)
        if kind in ("N", "M"):
            count = multiplier(body)
            for node in body.split()[1:5]:
                counts.setdefault(node.lower(), set()).add(count)
        elif kind in ("R", "C", "X", "V", "I"):
            for node in body.split()[1:3]:
                counts.setdefault(node.lower(), set())
    private = {node: min(found) for node, found in counts.items()
               if node not in ports and len(found) == 1 and min(found) > 1}
    out = [lines[0]]
    for line, body in zip(lines[1:-1], bodies):
        kind = element(body)
        words = body.split()
        count = multiplier(body) if kind in ("N", "M") else 1
        if count > 1:
            plain = MULTIPLIER.sub("", body).split()
            for copy in range(count):
                nodes = [f"{node}_u{copy}" if node.lower() in private else node
                         for node in plain[1:5]]
                out.append(" ".join([f"{plain[0]}_u{copy}"] + nodes + plain[5:]))
        elif kind == "C" and words[1].lower() in private and words[2].lower() not in private:
            count = private[words[1].lower()]
            value = words[3][1:-1] if words[3].startswith("{") else words[3]
            for copy in range(count):
                out.append(" ".join([f"{words[0]}_u{copy}", f"{words[1]}_u{copy}", words[2],
                                     f"{{({value})/{count}}}"] + words[4:]))
        elif kind and any(word.lower() in private for word in words[1:3]):
            raise spice.SpiceError(f"{words[0]} touches middle node of an m stack")
        else:
            out.append(line)
    return out + [lines[-1]]


def decode(codes):
    """Which sources each code steers into vctl, one row a code in the order of SOURCES."""
    codes = np.asarray(codes, dtype=int)
    if np.any((codes < 0) | (codes >= CODES)):
        raise WaveError(f"codes outside 0 to {CODES - 1}")
    bits = (codes[:, None] >> np.arange(BINARY)) & 1
    cells = (codes[:, None] >> BINARY) >= np.arange(1, UNARY + 1)
    return np.hstack([bits, cells]).astype(float)


def sensed(lines, name):
    """The subcircuit renamed to name, with each source's two terminals on vctl brought out.

    Port sense_S is source S's steer drain and port gate_S its dump device's gate, the two
    terminals through which the source reaches vctl.
    """
    found = {"steer": {}, "dump": {}}
    out = []
    for line in lines[1:-1]:
        words = line.split()
        for kind, pattern, pin, port in (("steer", STEER, 1, "sense"), ("dump", DUMP, 2, "gate")):
            match = pattern.match(words[0].lower()) if words else None
            if not match:
                continue
            source = f"bit{match[1]}" if match[1] is not None else f"cell{match[2]}"
            if source not in SOURCES or source in found[kind]:
                raise spice.SpiceError(f"{kind} device {words[0]} is not in the cell's decode")
            if words[pin].lower() != "vctl":
                raise spice.SpiceError(f"{kind} device {words[0]} has {words[pin]} where vctl "
                                       "is expected")
            found[kind][source] = words[0]
            words[pin] = f"{port}_{source}"
            line = " ".join(words)
        out.append(line)
    for kind in found:
        missing = [source for source in SOURCES if source not in found[kind]]
        if missing:
            raise spice.SpiceError(f"the cell has no {kind} device for " + ", ".join(missing))
    header = lines[0].split()
    ports = [f"{port}_{source}" for port in ("sense", "gate") for source in SOURCES]
    return [" ".join([header[0], name] + header[2:] + ports)] + out + [lines[-1]]


def held_lines(vctl, vbp):
    """Supply, bias line and control voltage held by sources."""
    # Hold the bias line at the bias cell's operating point, because it drives gates alone
    # and the cell's start-up leg would otherwise be solved again for every copy.
    return ["Vdd vdd 0 {vdd}",
            f"Vbp vbp 0 {vbp:.6f}",
            f"Vctl vctl 0 {vctl:.6f}"]


def control(prints, klu):
    # Shunt every node with 10 GOhm, which the operating point needs. The 1 GOhm of the other
    # benches took 0.5 nA from every stack's middle node, 8% of a one-fin LSB source.
    solver = " klu" if klu else ""
    return ([f".options{solver} rshunt={RSHUNT:g}", ".control", "op"] + prints
            + [f'echo "{spice.DONE}"', ".endc", ".end"])


def code_sources(code):
    return [f"V{line} {line} 0 {{vdd*{level}}}" for line, level in decks.code_bits(code).items()]


def copies_prelude(title, header, netlist, cells, vctl, vbp, code):
    """Title, kit and copies, held vctl and vbp, and the code lines of a DAC deck."""
    lines = [title, f".include {Path(header).resolve()}", f".include {Path(netlist).resolve()}"]
    for cell_lines in cells:
        lines += cell_lines
    return lines + held_lines(vctl, vbp) + code_sources(code)


def sense_deck(header, netlist, cells, vctl, vbp, code, path):
    """Every copy at code, with each source's current through its own 0 V sources.

    cells holds subcircuits made by sensed. Copy i's base leg reaches vctl through Vbase{i},
    source S's steer drain through Vs{i}_S and its dump gate through Vd{i}_S.
    """
    lines = copies_prelude(f"* DAC source currents at code {code}, one copy a seed",
                           header, netlist, cells, vctl, vbp, code)
    codes = " ".join(decks.CODE)
    for i, cell_lines in enumerate(cells):
        senses = " ".join(f"{node}{i}_{source}" for node in ("s", "d") for source in SOURCES)
        lines += [f"Xdac{i} {codes} vbp out{i} vdd 0 {senses} {cell_lines[0].split()[1]}",
                  f"Vbase{i} out{i} vctl 0",
                  f"Cw_out{i} out{i} 0 {{cwire*cfac}}"]
        lines += [f"V{node}{i}_{source} {node}{i}_{source} vctl 0"
                  for node in ("s", "d") for source in SOURCES]

    # Print every vector in one statement
    # Each print statement cost ngspice about 0.6 s in a deck of 31 copies, whatever it
    # printed, so the 62 statements of one print a copy and a state took 44 s of a 47 s run
    # at tt, against 3.5 s for one print of all (the same currents to the printed digit).
    lines += control(["print all"], klu=True)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_sources(log, copies, vctl):
    """Base and source currents from a sense deck's log, as arrays (copies,), (copies, sources).

    A source's current is what its steer drain and its dump gate give to vctl together.
    rshunt puts a shunt on every sense port, which takes vctl/RSHUNT before the 0 V source,
    so that current is added back. The cell's own vctl sits on the output, whose one shunt
    the base current already carries.
    """
    names = [f"vbase{i}#branch" for i in range(copies)]
    names += [f"v{node}{i}_{source}#branch" for i in range(copies) for node in ("s", "d")
              for source in SOURCES]
    found = spice.values(log, set(names))
    if not all(np.isfinite(value) for value in found.values()):
        raise spice.SpiceError("the sense deck printed a current that is not finite")
    base = np.array([found[f"vbase{i}#branch"] for i in range(copies)])
    sources = np.array([[found[f"vs{i}_{source}#branch"] + found[f"vd{i}_{source}#branch"]
                         for source in SOURCES] for i in range(copies)]) + 2 * vctl / RSHUNT
    return base, sources


def compose(base, steered, dumped, codes=None):
    """Output current of each copy at each code, the base leg and every source in its state.

    steered and dumped hold each source's current into vctl in either state, one row a copy.
    With vdd, vbp and vctl held, a source's current depends on its own state alone, so the
    sum holds at every code.
    """
    base = np.asarray(base, dtype=float)
    steered = np.asarray(steered, dtype=float)
    dumped = np.asarray(dumped, dtype=float)
    for table in (steered, dumped):
        if base.ndim != 1 or table.shape != (base.size, len(SOURCES)):
            raise WaveError(f"source currents have shape {table.shape} for {base.size} copies, "
                            f"expected ({base.size}, {len(SOURCES)})")
        if not (np.all(np.isfinite(base)) and np.all(np.isfinite(table))):
            raise WaveError("a source current is not finite")
    table = decode(np.arange(CODES) if codes is None else codes)
    return (base + dumped.sum(axis=1))[:, None] + (steered - dumped) @ table.T


def spot_deck(header, netlist, cells, vctl, vbp, code, path):
    """The unmodified copies at one code, each into vctl through Vsense{i}."""
    lines = copies_prelude(f"* DAC output at code {code}", header, netlist, cells, vctl, vbp,
                           code)
    codes = " ".join(decks.CODE)
    for i, cell_lines in enumerate(cells):
        lines += [f"Xdac{i} {codes} vbp out{i} vdd 0 {cell_lines[0].split()[1]}",
                  f"Vsense{i} out{i} vctl 0",
                  f"Cw_out{i} out{i} 0 {{cwire*cfac}}"]
    prints = ["print " + " ".join(f"i(vsense{i})" for i in range(len(cells)))]
    lines += control(prints, klu=False)
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_spot(log, copies):
    found = spice.values(log, [f"i(vsense{i})" for i in range(copies)])
    currents = np.array([found[f"i(vsense{i})"] for i in range(copies)])
    if not np.all(np.isfinite(currents)):
        raise spice.SpiceError("the spot deck printed a current that is not finite")
    return currents


def spot_error(measured, composed, step):
    """Largest disagreement in LSB between simulated and composed currents, and where it is.

    Both arrays hold one row a copy and one column a spot code.
    """
    measured = np.asarray(measured, dtype=float)
    composed = np.asarray(composed, dtype=float)
    if measured.shape != composed.shape or measured.size == 0:
        raise WaveError(f"spot currents have shape {measured.shape}, composed {composed.shape}")
    error = np.abs(measured - composed) / step
    if not np.all(np.isfinite(error)):
        raise WaveError("a spot current is not finite")
    copy, column = np.unravel_index(np.argmax(error), error.shape)
    return float(error[copy, column]), int(copy), int(column)


def lock_deck(header, netlist, path):
    """The drawn DAC at the lock code into the ring's control diode."""
    lines = ["* control voltage at the lock code",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en vbp vdd 0 bias"]
    lines += code_sources(LOCK_CODE)
    lines += ["Xdac " + " ".join(decks.CODE) + f" vbp vctl vdd 0 {CELL}",
              f"Xring vctl n1 n2 n3 vdd 0 {RING}",
              "Cw_vctl vctl 0 {cwire*cfac}",
              "Cw_vbp vbp 0 {cwire*cfac}",
              ".nodeset v(vbp)=0.48 v(vctl)=0.4 v(n1)={vdd/2} v(n2)={vdd/2} "
              "v(n3)={vdd/2}",
              ".options klu rshunt=1e9",
              ".control",
              "op",
              "print v(vctl) v(vbp)",
              f'echo "{spice.DONE}"',
              ".endc",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_lock(log):
    """The control voltage and the bias line that the lock deck printed, in volts."""
    found = {}
    for line in log.splitlines():
        words = line.replace("=", " ").split()
        if len(words) == 2 and words[0] in ("v(vctl)", "v(vbp)"):
            try:
                found[words[0]] = float(words[1])
            except ValueError:
                raise spice.SpiceError(f"unparsed line: {line!r}") from None
    for name in ("v(vctl)", "v(vbp)"):
        if name not in found:
            raise spice.SpiceError(f"the lock deck printed no {name}")
        if not 0 < found[name] < 1.5:
            raise spice.SpiceError(f"{name} of {found[name]} V is not plausible")
    return found["v(vctl)"], found["v(vbp)"]


def lsb(nominal):
    """The nominal LSB, the drawn DAC's full-scale span over 1023 codes."""
    nominal = np.asarray(nominal, dtype=float)
    if nominal.shape != (CODES,):
        raise WaveError(f"nominal sweep has shape {nominal.shape}, expected ({CODES},)")
    step = (nominal[-1] - nominal[0]) / (CODES - 1)
    if not step > 0:
        raise WaveError(f"full-scale span {nominal[-1] - nominal[0]:g} A is not positive")
    return step


def steps(currents, step):
    """Steps between adjacent codes in LSB, one row a seed."""
    currents = np.asarray(currents, dtype=float)
    if currents.ndim != 2 or currents.shape[1] != CODES or currents.shape[0] < 1:
        raise WaveError(f"seed sweeps have shape {currents.shape}, expected (seeds, {CODES})")
    return np.diff(currents, axis=1) / step


def figures(currents, nominal):
    """Bench figures from the seed sweeps and the drawn DAC's sweep.

    Seed n is row n - 1. A step is counted from code k to k + 1 and lies at code k + 1.
    max_step_lsb is the largest step over every code and seed, and max_reversal_lsb the
    largest downward step, or 0 when every step rises.
    """
    step = lsb(nominal)
    table = steps(currents, step)
    if not np.all(np.isfinite(table)):
        raise WaveError("a seed's current is not finite")
    seed, code = np.unravel_index(np.argmax(table), table.shape)
    low_seed, low_code = np.unravel_index(np.argmin(table), table.shape)
    return {
        "max_step_lsb": float(table[seed, code]),
        "max_reversal_lsb": max(0.0, -float(table[low_seed, low_code])),
        "seeds": int(table.shape[0]),
        "worst_seed": int(seed) + 1,
        "worst_code": int(code) + 1,
        "reversal_seed": int(low_seed) + 1,
        "reversal_code": int(low_code) + 1,
        "lsb_na": step * 1e9,
    }


def seed_cells(corner):
    """The drawn DAC as copy 0 and its seed-n instance as copy n, each stack unfolded."""
    cell = unfold(subcircuit(Path(corner.netlist).read_text(), CELL))
    count = transistor_count(cell)
    cells = [with_mismatch(cell, f"{CELL}_nominal", [])]
    cells += [with_mismatch(cell, f"{CELL}_seed{seed}",
                            draw_offsets(seed, count, SIGMA_MV * 1e-3))
              for seed in range(1, SEEDS + 1)]
    return cells, count


def lock_point(corner, folder):
    """vctl and vbp of the drawn DAC at the lock code into the ring's control diode."""
    folder = spice.prepare(folder)
    return read_lock(spice.run(lock_deck(corner.header, corner.netlist, folder / "lock.sp"),
                               folder))


def seed_currents(corner, folder, cells, vctl, vbp, start):
    """Every copy's output current at every code, composed from its sources.

    The sources of every copy are read in one deck a state, steered at code 1023 and dumped
    at code 0.
    """
    # Read both states of every source
    # Both are read, because the shunt on an off steer device's internal drain node still
    # takes about 40 pA from vctl, which over 36 sources put code 0 0.12 LSB off at ss when
    # only the steered state was read.
    sensed_cells = [sensed(lines, lines[0].split()[1] + "_sensed") for lines in cells]
    states = {}
    for code in (CODES - 1, 0):
        sense_folder = spice.prepare(Path(folder) / f"sense{code}")
        deck = sense_deck(corner.header, corner.netlist, sensed_cells, vctl, vbp, code,
                          sense_folder / "sense.sp")
        log = spice.run_with_retries(deck, sense_folder, SENSE_RETRIES)
        states[code] = read_sources(log, len(cells), vctl)
        print(f"{len(cells)} copies sensed at code {code} after "
              f"{(time.monotonic() - start) / 60:.2f} min", flush=True)
    (base, steered), (base_dumped, dumped) = states[CODES - 1], states[0]
    print(f"base leg moves by at most {np.max(np.abs(base - base_dumped)) * 1e12:.1f} pA "
          f"between codes {CODES - 1} and 0", flush=True)

    # Compose every code
    return compose(base, steered, dumped)


def largest_step(currents, nominal, low, high):
    """Largest step of any seed between two codes that both lie within low to high.

    Returns the step in LSB, the seed (row n - 1 is seed n) and the code that the step
    rises to.
    """
    if not 0 <= low < high < CODES:
        raise WaveError(f"codes {low} to {high} do not hold a step within 0 to {CODES - 1}")
    table = steps(currents, lsb(nominal))
    if not np.all(np.isfinite(table)):
        raise WaveError("a seed's current is not finite")
    window = table[:, low:high]
    seed, index = np.unravel_index(np.argmax(window), window.shape)
    return float(window[seed, index]), int(seed) + 1, low + int(index) + 1


def main():
    corner = spice.Corner.from_env()
    start = time.monotonic()
    cells, count = seed_cells(corner)
    print(f"dac at {corner.name}: {count} transistors a copy, {SEEDS} seeds of "
          f"{SIGMA_MV:g} mV", flush=True)

    # Find the control voltage at the lock code
    vctl, vbp = lock_point(corner, corner.folder / "lock")
    print(f"vctl at code {LOCK_CODE} is {vctl:.4f} V with vbp at {vbp:.4f} V", flush=True)

    # Compose every copy and find the steps
    currents = seed_currents(corner, corner.folder, cells, vctl, vbp, start)
    found = figures(currents[1:], currents[0])
    step = lsb(currents[0])

    # Check the composition on the drawn DAC and the worst seed
    worst = found["worst_seed"]
    codes = sorted(set(SPOT_CODES) | {found["worst_code"] - 1, found["worst_code"]})
    measured = []
    for code in codes:
        folder = spice.prepare(corner.folder / f"spot{code}")
        deck = spot_deck(corner.header, corner.netlist, [cells[0], cells[worst]], vctl, vbp,
                         code, folder / "spot.sp")
        measured.append(read_spot(spice.run_with_retries(deck, folder, SPOT_RETRIES), 2))
        print(f"code {code}: drawn {measured[-1][0] * 1e6:.5f} uA, composed "
              f"{currents[0, code] * 1e6:.5f} uA; seed {worst} {measured[-1][1] * 1e6:.5f} uA, "
              f"composed {currents[worst, code] * 1e6:.5f} uA", flush=True)
    error, copy, column = spot_error(np.array(measured).T, currents[[0, worst]][:, codes], step)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"bench took {(time.monotonic() - start) / 60:.2f} min and "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} CPU min", flush=True)

    # Report the drawn DAC's range, then the steps
    for code in REPORT_CODES:
        print(f"i_code{code}_ua = {currents[0, code] * 1e6:.5f}")
    for name, value in found.items():
        print(f"{name} = {value:.6g}")
    print(f"spot_error_lsb = {error:.4g}")
    print(f"cpu_minutes = {spice.cpu_minutes():.3f}")
    if error > SPOT_LIMIT_LSB:
        raise WaveError(f"the composed current is {error:.3g} LSB off the simulated one at code "
                        f"{codes[column]} of {'seed ' + str(worst) if copy else 'the drawn DAC'}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"dac failed: {error}", file=sys.stderr)
        sys.exit(1)
