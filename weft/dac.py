"""DAC steps under mismatch."""

import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from weft import spice
from weft.flop import draw_offsets, subcircuit, transistor_count, with_mismatch
from weft.wave import WaveError

CELL = "dac"
RING = "ring"
BITS = 10
CODES = 2 ** BITS
LOCK_CODE = 460
SEEDS = 30
SIGMA_MV = 15.0
WORKERS = 2
REPORT_CODES = (0, LOCK_CODE, CODES - 1)
SWEEP_FILE = "dac_sweep.txt"

# The code sits a quarter code above each integer inside the bit functions, so that rounding
# in the table never moves a code line.
CODE_OFFSET = 0.25


def code_lines():
    """Bench lines that drive code0 to code9 from the swept value on node code."""
    lines = ["Vcode code 0 0"]
    for bit in range(BITS):
        low, high = 2 ** bit, 2 ** (bit + 1)
        lines += [f"Bcode{bit} code{bit} 0 V = {{vdd}} * (floor((v(code) + {CODE_OFFSET})/{low})"
                  f" - 2*floor((v(code) + {CODE_OFFSET})/{high}))",
                  f"Cw_code{bit} code{bit} 0 {{cwire*cfac}}"]
    return lines


def check_code_lines(codes, levels, vdd):
    """Raise unless every code line sat at its bit of the code, within 1% of vdd.

    levels holds one row a point and one column a bit.
    """
    codes = np.asarray(codes, dtype=int)
    levels = np.asarray(levels, dtype=float)
    if levels.shape != (codes.size, BITS):
        raise WaveError(f"code lines have shape {levels.shape}, expected ({codes.size}, {BITS})")
    want = vdd * ((codes[:, None] >> np.arange(BITS)) & 1)
    wrong = np.nonzero(np.any(np.abs(levels - want) > 0.01 * vdd, axis=1))[0]
    if wrong.size:
        raise WaveError(f"code lines do not match the code at {wrong.size} points, first at "
                        f"code {codes[wrong[0]]}")


def lock_deck(header, netlist, path):
    """The drawn DAC at the lock code into the ring's control diode."""
    code = [(LOCK_CODE >> bit) & 1 for bit in range(BITS)]
    lines = ["* control voltage at the lock code",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}",
             "Vdd vdd 0 {vdd}",
             "Ven en 0 {vdd}",
             "Xbias en vbp vbn vdd 0 bias"]
    lines += [f"Vcode{bit} code{bit} 0 {{vdd*{level}}}" for bit, level in enumerate(code)]
    lines += ["Xdac " + " ".join(f"code{bit}" for bit in range(BITS)) + f" vbp vctl vdd 0 {CELL}",
              f"Xring vctl n1 n2 n3 vdd 0 {RING}",
              "Cw_vctl vctl 0 {cwire*cfac}",
              "Cw_vbp vbp 0 {cwire*cfac}",
              "Cw_vbn vbn 0 {cwire*cfac}",
              ".nodeset v(vbp)=0.48 v(vbn)=0.34 v(vctl)=0.4 v(n1)={vdd/2} v(n2)={vdd/2} "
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


def sweep_deck(header, netlist, cells, vctl, vbp, path, first=0, last=CODES - 1):
    """Each DAC copy over codes first to last, each into vctl through its own 0 V source.

    The copies share the bias line and the code lines, whose loads are gates alone.
    """
    lines = ["* DAC code sweep, one copy a seed",
             f".include {Path(header).resolve()}",
             f".include {Path(netlist).resolve()}"]
    for cell_lines in cells:
        lines += cell_lines

    # Hold the bias line at the bias cell's operating point, because it drives gates alone
    # and the cell's start-up leg would otherwise be solved again at every code.
    lines += ["Vdd vdd 0 {vdd}",
              f"Vbp vbp 0 {vbp:.6f}",
              f"Vctl vctl 0 {vctl:.6f}"]
    lines += code_lines()
    ports = " ".join(f"code{bit}" for bit in range(BITS))
    for i, cell_lines in enumerate(cells):
        lines += [f"Xdac{i} {ports} vbp out{i} vdd 0 {cell_lines[0].split()[1]}",
                  f"Vsense{i} out{i} vctl 0",
                  f"Cw_out{i} out{i} 0 {{cwire*cfac}}"]
    # Shunt every node with 10 GOhm, which the operating point needs. The 1 GOhm of the other
    # benches took 0.5 nA from every stack's middle node, 8% of a one-fin LSB source.
    lines += [".options klu rshunt=1e10",
              ".control",
              f"dc vcode {first} {last} 1",
              f"wrdata {SWEEP_FILE} vdd " + " ".join(f"code{bit}" for bit in range(BITS)) + " "
              + " ".join(f"i(vsense{i})" for i in range(len(cells))),
              f'echo "{spice.DONE}"',
              ".endc",
              ".end"]
    Path(path).write_text("\n".join(lines) + "\n")
    return Path(path)


def read_sweep(path, copies, first=0, last=CODES - 1):
    """Output current of each copy at codes first to last, as an array of shape (copies, codes).

    wrdata writes the swept code before every vector. The file holds vdd, the ten code lines
    and one current a copy, and the code lines must match the swept code at every point.
    """
    codes = np.arange(first, last + 1)
    vectors = 1 + BITS + copies
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise WaveError(f"{path}: {error}") from None
    if data.shape[1] != 2 * vectors:
        raise WaveError(f"{path}: {data.shape[1]} columns, expected {2 * vectors}")
    if not np.all(np.isfinite(data)):
        raise WaveError(f"{path}: non-finite values")
    swept = data[:, 0::2]
    if np.any(swept != swept[:, :1]):
        raise WaveError(f"{path}: the vectors carry different sweeps")
    found = np.rint(swept[:, 0]).astype(int)
    if np.any(np.abs(swept[:, 0] - found) > 1e-3) or not np.array_equal(found, codes):
        missing = sorted(set(codes.tolist()) - set(found.tolist()))
        raise WaveError(f"{path}: {found.size} points, missing {missing[:8]}, expected codes "
                        f"{first} to {last} once each in order")
    check_code_lines(found, data[:, 3:2 + 2 * BITS:2], data[0, 1])
    return data[:, 3 + 2 * BITS::2].T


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


def sweep_part(corner, cells, vctl, vbp, part):
    """Sweep one group of copies in its own folder and return their currents."""
    folder = spice.prepare(corner.folder / f"sweep{part}")
    deck = sweep_deck(corner.header, corner.netlist, cells, vctl, vbp, folder / "sweep.sp")
    start = time.monotonic()
    spice.run(deck, folder)
    print(f"part {part}: {len(cells)} copies swept in {(time.monotonic() - start) / 60:.2f} min",
          flush=True)
    return read_sweep(folder / SWEEP_FILE, len(cells))


def main():
    corner = spice.Corner.from_env()
    start = time.monotonic()
    cell = subcircuit(Path(corner.netlist).read_text(), CELL)
    count = transistor_count(cell)
    print(f"dac at {corner.name}: {count} transistors a copy, {SEEDS} seeds of "
          f"{SIGMA_MV:g} mV on {WORKERS} workers", flush=True)

    # Find the control voltage at the lock code
    folder = spice.prepare(corner.folder / "lock")
    vctl, vbp = read_lock(spice.run(lock_deck(corner.header, corner.netlist,
                                              folder / "lock.sp"), folder))
    print(f"vctl at code {LOCK_CODE} is {vctl:.4f} V with vbp at {vbp:.4f} V", flush=True)

    # Sweep the drawn DAC and every seed
    # Copy 0 is the cell as drawn and copy n its seed-n instance.
    cells = [with_mismatch(cell, f"{CELL}_nominal", [])]
    cells += [with_mismatch(cell, f"{CELL}_seed{seed}",
                            draw_offsets(seed, count, SIGMA_MV * 1e-3))
              for seed in range(1, SEEDS + 1)]
    groups = np.array_split(np.arange(len(cells)), WORKERS)
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        parts = list(pool.map(lambda part: sweep_part(corner, [cells[i] for i in groups[part]],
                                                      vctl, vbp, part), range(WORKERS)))
    currents = np.vstack(parts)
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"sweep took {(time.monotonic() - start) / 60:.2f} min and "
          f"{(used.ru_utime + used.ru_stime) / 60:.2f} CPU min", flush=True)

    # Report the drawn DAC's range, then the steps
    for code in REPORT_CODES:
        print(f"i_code{code}_ua = {currents[0, code] * 1e6:.5f}")
    for name, value in figures(currents[1:], currents[0]).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (WaveError, spice.SpiceError, OSError) as error:
        print(f"dac failed: {error}", file=sys.stderr)
        sys.exit(1)
