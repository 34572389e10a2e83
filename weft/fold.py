"""Folded unary DAC cells"""

import re
from pathlib import Path

from weft import decks
from weft.spice import SpiceError

UNARY = re.compile(r"(cell|unitb)(\d+)")
WIRE = re.compile(r"cw_unitb\d+", re.IGNORECASE)
CELLS = decks.UNARY_LINES
WEIGHT = 1 << decks.BINARY_LINES


class FoldError(SpiceError):
    """A DAC code record that left the range over which a folded DAC is exact."""


def cells_on(code):
    """Unary cells that steer into vctl at a whole code."""
    if not 0 <= code < WEIGHT * (CELLS + 1):
        raise ValueError(f"code {code} lies outside 0 to {WEIGHT * (CELLS + 1) - 1}")
    return int(code) // WEIGHT


def fixed_groups(code):
    """The cells steered on and those steered off at a held code, empty groups left out."""
    on = cells_on(code)
    return [group for group in (list(range(1, on + 1)), list(range(on + 1, CELLS + 1))) if group]


def moving_groups(code, spread=1):
    """Groups for a run whose code moves about code.

    The cell whose line changes at the code's nearest unary boundary, and spread cells on
    each side of it, stay single, and the rest fold into an on group and an off group.
    """
    on = cells_on(code)
    boundary = on + 1 if code % WEIGHT >= WEIGHT // 2 else on
    low = max(1, min(boundary, CELLS) - spread)
    high = min(CELLS, max(boundary, 1) + spread)
    groups = [list(range(1, low))] + [[cell] for cell in range(low, high + 1)]
    return [group for group in groups + [list(range(high + 1, CELLS + 1))] if group]


def check_codes(codes, groups):
    """Raise FoldError unless every group's cells share one level at every code of a record."""
    if len(codes) == 0:
        raise FoldError("the DAC code record is empty")
    for code in codes:
        on = cells_on(int(code))
        split = [group for group in groups if group[0] <= on < group[-1]]
        if split:
            raise FoldError(f"DAC code {code:g} turns on cells 1 to {on}, which splits the "
                            f"folded cells {split[0][0]} to {split[0][-1]}, so the fold is not exact")


def subcircuit_body(text, name):
    """Lines of a subcircuit, continuations joined and comments dropped, and its ports."""
    lines = text.splitlines()
    heads = [i for i, line in enumerate(lines) if line.split()[:2] == [".subckt", name]]
    if len(heads) != 1:
        raise SpiceError(f"{len(heads)} subcircuits named {name}")
    head = heads[0]
    ends = [i for i in range(head + 1, len(lines)) if lines[i].split()[:1] == [".ends"]]
    if not ends:
        raise SpiceError(f"subcircuit {name} has no end")
    ports = lines[head].split()[2:]
    body = []
    for line in lines[head + 1:ends[0]]:
        if line.startswith("+"):
            if not body:
                ports += line[1:].split()
            else:
                body[-1] += " " + line[1:].strip()
        elif line.strip() and not line.lstrip().startswith("*"):
            body.append(line.split(";")[0].strip())
    return ports, body


def grouped_dac(netlist, groups, name="dac", grouped="dac_grouped"):
    """The DAC subcircuit with each group of unary cells folded into its first member.

    The ports stay those of the DAC, so an instance needs only the new name, and every steer
    line keeps its wire load. Raises unless the groups cover each unary cell once and every
    unary cell is the same circuit as cell 1.
    """
    members = sorted(cell for group in groups for cell in group)
    if members != list(range(1, CELLS + 1)) or any(not group for group in groups):
        raise SpiceError(f"groups {groups} do not cover unary cells 1 to {CELLS} once each")
    ports, body = subcircuit_body(Path(netlist).read_text(), name)
    steer = [port for port in ports if UNARY.fullmatch(port)]
    if steer != [f"unitb{cell}" for cell in range(1, CELLS + 1)]:
        raise SpiceError(f"subcircuit {name} has steer ports {steer}, not unitb1 to unitb{CELLS}")

    # Sort the lines into the cells'
    shared, cells = [], {cell: [] for cell in range(1, CELLS + 1)}
    for line in body:
        found = {int(match.group(2)) for match in UNARY.finditer(line)}
        if not found or WIRE.match(line):
            shared.append(line)
        elif len(found) == 1:
            cells[found.pop()].append(line)
        else:
            raise SpiceError(f"line {line!r} joins unary cells {sorted(found)}")

    # Check that every cell is cell 1 renamed
    def renamed(line, cell):
        return UNARY.sub(lambda match: match.group(1) + str(cell), line)

    first = sorted(cells[1])
    if not first:
        raise SpiceError(f"subcircuit {name} has no unary cell 1")
    for cell in range(2, CELLS + 1):
        if sorted(renamed(line, 1) for line in cells[cell]) != first:
            raise SpiceError(f"unary cell {cell} of {name} differs from cell 1")

    # Fold each group into its first member
    folded = []
    for group in groups:
        for line in cells[group[0]]:
            fields = line.split()
            given = [i for i, field in enumerate(fields) if field.lower().startswith("m=")]
            if given:
                fields[given[0]] = f"m={int(fields[given[0]][2:]) * len(group)}"
            elif len(group) > 1:
                fields.append(f"m={len(group)}")
            folded.append(" ".join(fields))
    lines = [f".subckt {grouped} " + " ".join(ports), *shared, *folded, f".ends {grouped}"]
    return "\n".join(lines) + "\n"


def core_with(dac, core_file, name="pll_core"):
    """The analog core's level file with its DAC instance on the subcircuit dac."""
    text = Path(core_file).read_text()
    pattern = re.compile(r"^(Xdac\s.*\s)dac\s*$", re.MULTILINE | re.IGNORECASE)
    if len(pattern.findall(text)) != 1 or f".subckt {name}" not in text:
        raise SpiceError(f"{core_file} has no single DAC instance in {name}")
    return pattern.sub(lambda match: match.group(1) + dac, text)
