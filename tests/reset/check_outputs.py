"""Output driver check on the Yosys netlist of weft_ctrl."""

import json
import sys

# The read port returns the register that addr selects in the same cycle, and ratio selects
# between two flops that hold the same value whenever the select changes.
EXEMPT = {"rdata", "ratio"}


def drivers(module):
    """Each driven bit, mapped to the type and port of the cell that drives it."""
    found = {}
    for name, cell in module["cells"].items():
        for port, bits in cell["connections"].items():
            if cell["port_directions"].get(port) != "output":
                continue
            for bit in bits:
                found[bit] = (cell["type"], port, name)
    return found


def main(path, top="weft_ctrl"):
    try:
        module = json.loads(open(path).read())["modules"][top]
    except (OSError, ValueError, KeyError) as error:
        print(f"check_outputs: cannot read {top} from {path}: {error}", file=sys.stderr)
        return 1
    driven = drivers(module)
    outputs = [name for name, port in module["ports"].items() if port["direction"] == "output"]
    if not outputs:
        print(f"check_outputs: {top} has no output port", file=sys.stderr)
        return 1

    # Require a flop's Q on every bit of every checked port
    faults, checked = [], 0
    for name in outputs:
        if name in EXEMPT:
            continue
        for index, bit in enumerate(module["ports"][name]["bits"]):
            checked += 1
            kind, port, cell = driven.get(bit, ("no cell", "", ""))
            if "ff" not in kind or port != "Q":
                faults.append(f"{name}[{index}] driven by {kind} {cell}".rstrip())
    for fault in faults:
        print(f"check_outputs: {fault}", file=sys.stderr)
    if faults:
        print(f"check_outputs: FAILED, {len(faults)} output bits are not driven by a flop",
              file=sys.stderr)
        return 1
    print(f"check_outputs: {checked} output bits of {len(outputs) - len(EXEMPT)} ports, "
          f"each driven by a flop, {' and '.join(sorted(EXEMPT))} left out")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1]))
