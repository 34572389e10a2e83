"""Self-checking logic bench: weft_ctrl in Verilator around the phase-domain plant."""

import json
import os
from pathlib import Path

from weft.model import blocks_to_dict

ROOT = Path(__file__).resolve().parents[2]

# ACQUIRE_LIMIT in weft_pkg, the longest run of ACQUIRE in reference cycles
ACQUIRE_LIMIT_CYCLES = 1023
PARAMS = Path(os.environ.get("WEFT_LOGIC_PARAMS", ROOT / "tests" / "cases" / "blocks_tt.json"))


def lock_times(blocks, settle_s, folder, ratios=range(13, 25), seed=1):
    """Cold-start and rate-change lock times of the RTL around the plant, in one simulation.

    Returns {"cold_start_us": {ratio: us}, "acquire_cycles": {ratio: cycles},
    "rate_up_us": us, "rate_down_us": us}, where acquire_cycles is the longest run of
    ACQUIRE in each cold start, and writes folder/trace.json with the steps of the cold
    start at 16 and of each rate change. Raises LogicBenchError when a run does not lock, raises cal_fail or locks
    outside the lock criteria.
    """
    from weft.logicbench.runner import LogicBenchError, build, simulate

    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    params = folder / "blocks.json"
    params.write_text(json.dumps(blocks_to_dict(blocks)))
    runner = build(folder)
    results = simulate(runner, folder, "lock_times", params, settle_s, seed, ratios,
                       echo=lambda line: print(f"logic: {line}", flush=True))
    (folder / "trace.json").write_text(json.dumps(results["trace"], indent=1))
    if results["problems"]:
        raise LogicBenchError("; ".join(results["problems"]))
    cold = {int(ratio): float(value) for ratio, value in results["cold_start_us"].items()}
    missing = sorted(set(ratios) - set(cold))
    if missing or "rate_up_us" not in results or "rate_down_us" not in results:
        raise LogicBenchError(f"lock times missing for ratios {missing} or a rate change")
    acquire = {int(ratio): int(value) for ratio, value in results["acquire_cycles"].items()}
    return {"cold_start_us": cold, "acquire_cycles": acquire,
            "rate_up_us": float(results["rate_up_us"]),
            "rate_down_us": float(results["rate_down_us"])}
