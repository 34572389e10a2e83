"""cocotb entry of the logic bench."""

import json
import os
from pathlib import Path

import cocotb

from weft.logicbench import cases
from weft.logicbench.harness import Bench
from weft.logicbench.plant import load_blocks

CONFIG_VARIABLE = "WEFT_LOGIC_CONFIG"


@cocotb.test()
async def logic(dut):
    config = json.loads(Path(os.environ[CONFIG_VARIABLE]).read_text())
    blocks = load_blocks(config["params"])
    bench = Bench(dut, blocks, config["settle_s"], config["seed"])
    progress = Path(config["progress"]).open("w", buffering=1)

    def report(line):
        dut._log.info(line)
        progress.write(line + "\n")

    # Run the cases or the lock times
    if config["mode"] == "cases":
        outcomes = await cases.run_cases(bench, report)
        results = {"outcomes": [vars(outcome) for outcome in outcomes]}
    else:
        results = await cases.lock_runs(bench, config["ratios"], report)
    progress.close()
    Path(config["results"]).write_text(json.dumps(results, indent=1))
