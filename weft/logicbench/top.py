"""cocotb entry of the logic bench."""

import json
import os
from pathlib import Path

import cocotb

from weft.logicbench import cases
from weft.logicbench.harness import Bench
from weft.logicbench.plant import load_parameters
from weft.model import blocks_from_dict

CONFIG_VARIABLE = "WEFT_LOGIC_CONFIG"


@cocotb.test()
async def logic(dut):
    config = json.loads(Path(os.environ[CONFIG_VARIABLE]).read_text())
    if config["settle_s"] is None:
        item = load_parameters(config["params"])
        blocks, settle_s = item.blocks, item.settle_s
    else:
        blocks = blocks_from_dict(json.loads(Path(config["params"]).read_text()))
        settle_s = config["settle_s"]
    bench = Bench(dut, blocks, settle_s, config["seed"])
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
