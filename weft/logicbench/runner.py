"""Build and run the logic bench in Verilator through cocotb."""

import json
import sys
import threading
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

import cocotb_tools.runner as cocotb_runner

from weft.logicbench.top import CONFIG_VARIABLE

ROOT = Path(__file__).resolve().parents[2]
TOP = "weft_ctrl"
TEST_MODULE = "weft.logicbench.top"
POLL_S = 0.5


class LogicBenchError(RuntimeError):
    """The bench could not build or run, so it has no result."""


def sources(root=ROOT):
    """The product RTL, package first."""
    package = root / "rtl" / "weft_pkg.sv"
    rest = sorted(path for path in (root / "rtl").glob("*.sv") if path != package)
    if not package.is_file() or not rest:
        raise LogicBenchError(f"no RTL under {root / 'rtl'}")
    return [package] + rest


def build(folder, root=ROOT):
    """Verilate weft_ctrl from root/rtl with cocotb's VPI in folder/sim_build on one make job."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    cocotb_runner.MAX_PARALLEL_BUILD_JOBS = 1
    runner = cocotb_runner.get_runner("verilator")
    try:
        runner.build(sources=sources(root), hdl_toplevel=TOP, build_dir=folder / "sim_build",
                     timescale=("1ps", "1ps"), always=True, log_file=folder / "build.log")
    except (SystemExit, Exception) as error:
        raise LogicBenchError(f"Verilator build failed, see {folder / 'build.log'}: "
                              f"{error}") from error
    return runner


def passed_tests(results_xml):
    """Count of test cases in cocotb's results file, raising on a failure or none."""
    try:
        tree = ElementTree.parse(results_xml)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicBenchError(f"no results from the simulation: {error}") from error
    cases = list(tree.iter("testcase"))
    failed = [case.get("name") for case in cases
              if case.find("failure") is not None or case.find("error") is not None]
    if not cases or failed:
        raise LogicBenchError(f"the simulation failed in {failed or 'no test'}")
    return len(cases)


def simulate(runner, folder, mode, params, settle_s=None, seed=1, ratios=(), echo=print):
    """Run one simulation of every case (or the lock times) and return its results.

    params is a parameter file that holds the bias settle time, or with settle_s
    given, a file of the blocks alone. echo receives each progress line as the
    simulation writes it.
    """
    folder = Path(folder).resolve()
    config = {"mode": mode, "params": str(Path(params).resolve()), "settle_s": settle_s,
              "seed": seed, "ratios": list(ratios),
              "results": str(folder / "results.json"), "progress": str(folder / "progress.txt")}
    for name in ("results", "progress"):
        Path(config[name]).unlink(missing_ok=True)
    config_path = folder / "config.json"
    config_path.write_text(json.dumps(config, indent=1))
    if str(ROOT) not in sys.path:
        sys.path.insert(0, str(ROOT))

    # Run the simulator in a thread and pass on its progress as it comes
    failure = []

    def target():
        try:
            runner.test(test_module=TEST_MODULE, hdl_toplevel=TOP, build_dir=folder / "sim_build",
                        test_dir=folder, results_xml=str(folder / "results.xml"),
                        extra_env={CONFIG_VARIABLE: str(config_path),
                                   "PYTHONDONTWRITEBYTECODE": "1"},
                        log_file=folder / "sim.log", seed=seed)
        except (SystemExit, Exception) as error:
            failure.append(error)

    thread = threading.Thread(target=target)
    thread.start()
    shown = 0
    while True:
        alive = thread.is_alive()
        lines = progress_lines(config["progress"])
        for line in lines[shown:]:
            echo(line)
        shown = len(lines)
        if not alive:
            break
        time.sleep(POLL_S)
    thread.join()
    if failure:
        raise LogicBenchError(f"the simulation failed, see {folder / 'sim.log'}: {failure[0]}")
    passed_tests(folder / "results.xml")
    try:
        return json.loads(Path(config["results"]).read_text())
    except (OSError, json.JSONDecodeError) as error:
        raise LogicBenchError(f"the simulation wrote no results: {error}") from error


def progress_lines(path):
    try:
        text = Path(path).read_text()
    except FileNotFoundError:
        return []
    return [line for line in text.split("\n")[:-1]]
