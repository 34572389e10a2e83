"""weft_ctrl logic tests"""

import re
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SMOKE_DECK = ROOT / "tests" / "cases" / "cosim_smoke.sp"
PRESET = "band 7\ntrim 9\ncode 500\nratio 16\nstep 3\n"
PRODUCT_SOURCES = [
    ROOT / "rtl" / name
    for name in ("weft_pkg.sv", "weft_accum.sv", "weft_fbcount.sv", "weft_lock.sv", "weft_regs.sv", "weft_ratio.sv", "weft_dac_decode.sv",
                 "weft_ctrl.sv")
]
LOG_LINE = re.compile(r"^cycle (\d+) code (\d+) state (\d) early ([01])$")


def require_tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed, so this test cannot run"
    return path


def figures(text):
    """Collect `name = number` lines printed by a deck or bench."""
    found = {}
    for match in re.finditer(r"^(\w+) = (-?[\d.eE+-]+)\s*$", text, re.MULTILINE):
        found[match.group(1)] = float(match.group(2))
    return found


@pytest.fixture(scope="module")
def cosim_library(tmp_path_factory):
    for tool in ("ngspice", "verilator", "g++"):
        require_tool(tool)
    outdir = tmp_path_factory.mktemp("cosim_build")
    print(f"building weft_cosim.so in {outdir}")
    result = subprocess.run(
        ["sh", str(ROOT / "sim" / "cosim_build.sh"), str(outdir)],
        capture_output=True, text=True, timeout=600,
    )
    print(result.stdout.strip())
    assert result.returncode == 0, result.stdout + result.stderr
    library = outdir / "weft_cosim.so"
    assert library.is_file()
    return library


def run_smoke(library, folder, preset):
    """Run the smoke deck in its own folder with the given preset.txt text."""
    folder.mkdir()
    (folder / "weft_cosim.so").symlink_to(library)
    (folder / ".spiceinit").write_text("set num_threads=1\n")
    if preset is not None:
        (folder / "preset.txt").write_text(preset)
    print(f"running the smoke deck in {folder}")
    result = subprocess.run(
        ["ngspice", "-b", str(SMOKE_DECK)],
        cwd=folder, capture_output=True, text=True, timeout=300,
    )
    return result, result.stdout + result.stderr


def read_log(path):
    rows = []
    for line in path.read_text().splitlines():
        match = LOG_LINE.match(line)
        assert match, f"unparsed ctrl.log line: {line!r}"
        rows.append(tuple(int(group) for group in match.groups()))
    assert rows, "ctrl.log is empty"
    return rows


def test_smoke_starts_in_acquire_and_follows_the_sign(cosim_library, tmp_path):
    result, output = run_smoke(cosim_library, tmp_path / "run", PRESET)
    assert result.returncode == 0, output
    assert "weft_cosim: state at first reference edge ACQUIRE (4)" in output

    # Check the deck's own figures
    values = figures(output)
    print(f"deck figures: {values}")
    assert values["state_first_edge"] == 4
    assert values["pump_first_edge"] == 1
    assert values["code_start"] == 500
    assert values["code_after_early"] == 499
    assert values["code_after_late"] == 500

    # Check the log cycle by cycle
    rows = read_log(tmp_path / "run" / "ctrl.log")
    print(f"ctrl.log holds {len(rows)} cycles")
    assert [row[0] for row in rows] == list(range(len(rows)))
    assert len(rows) == 13
    assert all(row[2] == 4 for row in rows)
    codes = [row[1] for row in rows]
    signs = [row[3] for row in rows]
    assert codes[0] == 500

    # A preset start takes the fine step of 1/8 LSB, two edges after each sign is sampled
    for k in range(len(rows) - 2):
        change = codes[k + 2] - codes[k + 1]
        assert change in ((-1, 0) if signs[k] else (0, 1)), f"cycle {k}: {codes}"
    assert min(codes) == 499, codes


@pytest.mark.parametrize(
    "preset, message",
    [
        (None, "cannot open preset.txt"),
        ("band seven\ntrim 9\ncode 500\nratio 16\nstep 5\n", "garbled"),
        ("band 7\ntrim 9\ncode 500\nratio 16\n", "must give band, trim, code, ratio and step"),
        ("band 7\ntrim 9\ncode 500\nratio 30\nstep 5\n", "outside 13 to 24"),
        ("band 7\ntrim 9\ncode 500\nratio 16\nstep 32\n", "outside 3 to 6"),
        ("band 7\nband 8\ntrim 9\ncode 500\nratio 16\nstep 5\n", "twice"),
        ("band 7\ntrim 9\ncode 500\nratio 16\nstep 5\ngain 3\n", "unknown key"),
    ],
    ids=["missing", "garbled", "incomplete", "ratio_range", "step_value", "repeated", "unknown"],
)
def test_bad_preset_stops_the_run(cosim_library, tmp_path, preset, message):
    result, output = run_smoke(cosim_library, tmp_path / "run", preset)
    assert result.returncode != 0, output
    assert message in output
    assert "state_first_edge = 4" not in output


def run_icarus_bench(tmp_path, sources, bench):
    """Compile and run a self-checking bench, returning its figures."""
    require_tool("iverilog")
    require_tool("vvp")
    image = tmp_path / "bench.vvp"
    print(f"compiling {bench} with Icarus")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, sources), str(ROOT / "rtl" / "sim" / bench)],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    print(f"running {bench}")
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=300)
    assert run.returncode == 0, run.stdout + run.stderr
    assert "FAIL" not in run.stdout, run.stdout
    values = figures(run.stdout)
    print(f"bench figures: {values}")
    return values


def test_accumulator_bench(tmp_path):
    values = run_icarus_bench(tmp_path, [ROOT / "rtl" / "weft_pkg.sv", ROOT / "rtl" / "weft_accum.sv"], "weft_accum_tb.sv")
    assert values["failures"] == 0
    assert values["checks"] == 35


def test_sequencer_bench(tmp_path):
    values = run_icarus_bench(tmp_path, PRODUCT_SOURCES, "weft_ctrl_tb.sv")
    assert values["failures"] == 0
    assert values["checks"] == 17




REPAIR_CASES = {
    "rail_margin": 16,
    "rail_margin_fail": 6,
    "search": 20,
    "search_fail": 6,
    "ratio_handover": 9,
    "lol_sticky": 6,
    "retry_each_acquisition": 2,
    "code_commit": 3,
    "trim_follows": 3,
    "write_refused": 24,
    "preset_cleared": 2,
    "search_writes": 6,
    "false_lock": 3,
    "lock_loss": 9,
    "reference_watchdog": 5,
    "preset_ratio_write": 5,
    "acquire_limit": 3,
}


@pytest.fixture(scope="module")
def repairs_image(tmp_path_factory):
    require_tool("iverilog")
    image = tmp_path_factory.mktemp("repairs") / "repairs.vvp"
    print("compiling weft_repairs_tb.sv with Icarus")
    build = subprocess.run(
        ["iverilog", "-g2012", "-o", str(image), *map(str, PRODUCT_SOURCES), str(ROOT / "rtl" / "sim" / "weft_repairs_tb.sv")],
        capture_output=True, text=True, timeout=120,
    )
    assert build.returncode == 0, build.stdout + build.stderr
    return image


@pytest.mark.parametrize("case, checks", list(REPAIR_CASES.items()), ids=list(REPAIR_CASES))
def test_repairs_bench(repairs_image, case, checks):
    require_tool("vvp")
    print(f"running weft_repairs_tb.sv case {case}")
    run = subprocess.run(["vvp", "-n", str(repairs_image), f"+case={case}"], capture_output=True, text=True, timeout=300)
    print(run.stdout)
    assert run.returncode == 0, run.stdout + run.stderr
    values = figures(run.stdout)
    assert values["failures"] == 0, run.stdout
    assert values["checks"] == checks


def test_repairs_bench_refuses_an_unknown_case(repairs_image):
    run = subprocess.run(["vvp", "-n", str(repairs_image), "+case=nocase"], capture_output=True, text=True, timeout=60)
    assert "unknown case nocase" in run.stdout + run.stderr
    assert "checks = " not in run.stdout


RESET_DIR = ROOT / "tests" / "reset"


def patched_rtl(tmp_path, patch_name, folder=RESET_DIR):
    """Copy the product RTL and apply one deliberate test bug to the copy."""
    require_tool("patch")
    shutil.copytree(ROOT / "rtl", tmp_path / "rtl")
    patch = folder / patch_name
    print(f"applying {patch_name} to a copy in {tmp_path}")
    result = subprocess.run(
        ["patch", "-p1", "--batch", "--forward", "-d", str(tmp_path), "-i", str(patch)],
        capture_output=True, text=True, timeout=60,
    )
    assert result.returncode == 0, f"the planted bug no longer applies: {result.stdout}{result.stderr}"
    return tmp_path / "rtl"


def run_reset_bench(rtl=None):
    require_tool("iverilog")
    require_tool("vvp")
    require_tool("yosys")
    arguments = [] if rtl is None else [str(rtl)]
    print(f"running the reset bench on {rtl or 'the product RTL'}")
    result = subprocess.run(
        ["bash", str(RESET_DIR / "run_reset.sh"), *arguments],
        capture_output=True, text=True, timeout=300,
    )
    return result, figures(result.stdout)


def run_flop_check(rtl):
    require_tool("yosys")
    print(f"running the flop check on {rtl}")
    return subprocess.run(
        ["bash", str(RESET_DIR / "check_flops.sh"), str(rtl)],
        capture_output=True, text=True, timeout=300,
    )


def test_reset_bench_checks_every_output_bit():
    result, values = run_reset_bench()
    print(f"reset figures: {values}")
    assert result.returncode == 0, result.stdout + result.stderr
    assert values["unknown_outputs"] == 0
    assert values["checked_outputs"] == 683 * 76
    assert "all with an asynchronous reset" in result.stdout


def test_reset_bench_fails_on_a_removed_reset(tmp_path):
    result, values = run_reset_bench(patched_rtl(tmp_path, "reset_removed.patch"))
    print(f"reset figures with the reset removed: {values}")
    assert result.returncode != 0, result.stdout + result.stderr
    assert values["checked_outputs"] == 683 * 76
    assert values["unknown_outputs"] >= 36
    assert "unknown after reset" in result.stderr


def test_reset_bench_fails_when_it_cannot_compile(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "weft_lock.sv").write_text("module weft_lock (\n")
    result, values = run_reset_bench(rtl)
    assert result.returncode != 0, result.stdout + result.stderr
    assert "unknown_outputs" not in values


def test_flop_check_passes_the_product_rtl():
    result = run_flop_check(ROOT / "rtl")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"check_flops: (\d+) register cells", result.stdout)
    assert match and int(match.group(1)) > 50, result.stdout


@pytest.mark.parametrize(
    "patch_name, cell",
    [("flop_without_reset.patch", "sync_first"), ("latch.patch", "weft_ctrl/$"), ("reset_removed.patch", "dac_decode")],
    ids=["flop_without_reset", "latch", "decode_reset_removed"],
)
def test_flop_check_fails_on_a_planted_bug(tmp_path, patch_name, cell):
    result = run_flop_check(patched_rtl(tmp_path, patch_name))
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "selection is not empty" in result.stderr
    assert cell in result.stderr


def test_output_check_passes_every_flop_driven_port():
    result = run_flop_check(ROOT / "rtl")
    print(result.stdout)
    assert result.returncode == 0, result.stdout + result.stderr
    match = re.search(r"check_outputs: (\d+) output bits of (\d+) ports", result.stdout)
    assert match and (int(match.group(1)), int(match.group(2))) == (64, 11), result.stdout


def test_output_check_fails_on_a_combinational_lock(tmp_path):
    rtl = patched_rtl(tmp_path, "lock_combinational.patch", ROOT / "tests" / "faults")
    result = run_flop_check(rtl)
    print(result.stdout + result.stderr)
    assert result.returncode != 0
    assert "check_outputs: lock[0] driven by $logic_and" in result.stderr
    assert "an output port is driven by combinational logic" in result.stderr


def test_output_check_fails_on_an_unreadable_netlist(tmp_path):
    missing = subprocess.run(["python3", str(RESET_DIR / "check_outputs.py"), str(tmp_path / "none.json")],
                             capture_output=True, text=True, timeout=60)
    assert missing.returncode != 0
    assert "cannot read weft_ctrl" in missing.stderr
    garbled = tmp_path / "garbled.json"
    garbled.write_text('{"modules": {"weft_ctrl": {"ports": {}, "cells": {}}}}')
    empty = subprocess.run(["python3", str(RESET_DIR / "check_outputs.py"), str(garbled)],
                           capture_output=True, text=True, timeout=60)
    assert empty.returncode != 0
    assert "has no output port" in empty.stderr


def test_flop_check_fails_on_a_missing_file(tmp_path):
    rtl = tmp_path / "rtl"
    shutil.copytree(ROOT / "rtl", rtl)
    (rtl / "weft_ratio.sv").unlink()
    result = run_flop_check(rtl)
    assert result.returncode != 0
    assert "weft_ratio.sv is missing" in result.stderr


def test_product_rtl_reads_in_verilator_and_yosys(tmp_path):
    require_tool("verilator")
    require_tool("yosys")
    print("linting with Verilator -Wall")
    lint = subprocess.run(
        ["verilator", "--lint-only", "-Wall", "--top-module", "weft_ctrl", *map(str, PRODUCT_SOURCES)],
        capture_output=True, text=True, timeout=120,
    )
    assert lint.returncode == 0, lint.stdout + lint.stderr
    print("synthesising with Yosys read_slang")
    script = f"read_slang {' '.join(map(str, PRODUCT_SOURCES))} --top weft_ctrl; synth -top weft_ctrl; check -assert; stat"
    synth = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True, timeout=300, cwd=tmp_path)
    assert synth.returncode == 0, synth.stdout + synth.stderr


DECODE_SOURCES = [ROOT / "rtl" / "weft_pkg.sv", ROOT / "rtl" / "weft_dac_decode.sv"]


def test_dac_decode_bench_gives_the_lines_of_every_code(tmp_path):
    values = run_icarus_bench(tmp_path, DECODE_SOURCES, "weft_dac_decode_tb.sv")
    assert values["checked_codes"] == 2048
    assert values["errors"] == 0


def test_dac_decode_bench_catches_a_unary_boundary_off_by_one(tmp_path):
    package = (ROOT / "rtl" / "weft_pkg.sv").read_text()
    patch = (ROOT / "tests" / "faults" / "dac_unary_off_by_one.patch").read_text()
    old, new = [line[1:] for line in patch.splitlines() if line[:1] in ("-", "+") and line[:3] not in ("---", "+++")]
    assert package.count(old) == 1, "the planted bug no longer applies to weft_pkg.sv"
    copy = tmp_path / "weft_pkg.sv"
    copy.write_text(package.replace(old, new))
    values = run_icarus_bench(tmp_path, [copy, DECODE_SOURCES[1]], "weft_dac_decode_tb.sv")
    assert values["checked_codes"] == 2048
    assert values["errors"] >= 64
