"""Logic bench: python -m weft.logicbench."""

import os
import sys
import time
from pathlib import Path

from weft.logicbench import PARAMS
from weft.logicbench.plant import load_parameters
from weft.logicbench.runner import LogicBenchError, build, simulate


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic"))
    start = time.monotonic()
    try:
        item = load_parameters(PARAMS)
        run = item.run
        print(f"logic: parameters of corner {item.blocks.corner} from the {run['bench']} bench "
              f"on commit {run['commit']}, bias settle {item.bias_settle_ns:g} ns", flush=True)
        print(f"logic: building weft_ctrl in {folder}", flush=True)
        runner = build(folder)
        print(f"logic: simulating every case around the plant from {PARAMS}", flush=True)
        results = simulate(runner, folder, "cases", PARAMS,
                           echo=lambda line: print(f"logic: {line}", flush=True))
    except (LogicBenchError, ValueError, OSError) as error:
        print(f"logic failed: {error}", file=sys.stderr)
        return 1
    outcomes = results["outcomes"]
    if not outcomes:
        print("logic failed: no case ran", file=sys.stderr)
        return 1
    failures = sum(1 for outcome in outcomes if not outcome["passed"])
    print(f"logic: {len(outcomes)} cases in {time.monotonic() - start:.0f} s")
    print(f"failures = {failures}")
    print(f"cases = {len(outcomes)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
