"""Command benches: python -m weft MODE."""

import math
import sys

from weft import spice


def main(argv):
    if len(argv) != 1 or argv[0] not in ("loop", "model"):
        print("usage: python -m weft loop|model", file=sys.stderr)
        return 2
    corner = spice.Corner.from_env()
    if argv[0] == "loop":
        from weft import loop as bench
    else:
        from weft import modelbench as bench
    try:
        results = bench.figures(corner, corner.folder)
    except (spice.SpiceError, OSError, ValueError) as error:
        print(f"{argv[0]} failed: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        if math.isfinite(value):
            print(f"{name} = {value:.6g}")
        else:
            print(f"{name} is not measured in this run")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
