"""Wall and CPU minutes of bench runs."""

import os

import pytest

from sim import bench_minutes


def run_folder(root, bench, corner, log, wall_s):
    folder = root / "spec" / bench / corner
    folder.mkdir(parents=True)
    (folder / "command.log.cmd").write_text("cmd\n")
    (folder / "command.log").write_text(log)
    os.utime(folder / "command.log.cmd", (1000, 1000))
    os.utime(folder / "command.log", (1000 + wall_s, 1000 + wall_s))
    return folder


def test_wall_and_cpu(tmp_path):
    folder = run_folder(tmp_path, "vco", "tt", "fmin_ghz = 2.3\ncpu_minutes = 4.25\n", 300)
    assert bench_minutes.minutes(folder) == pytest.approx(5)
    assert bench_minutes.cpu_minutes(folder) == pytest.approx(4.25)
    assert bench_minutes.line(folder) == "bench vco at tt: 5.0 min wall, 4.2 min CPU"


def test_last_cpu_figure_counts(tmp_path):
    folder = run_folder(tmp_path, "loop", "ss", "cpu_minutes = 1\ncpu_minutes = 9.5\n", 60)
    assert bench_minutes.cpu_minutes(folder) == pytest.approx(9.5)


def test_missing_cpu_figure_is_said(tmp_path):
    folder = run_folder(tmp_path, "div", "ff", "wrong_ratios = 0\n", 60)
    assert bench_minutes.cpu_minutes(folder) is None
    assert "no cpu_minutes figure" in bench_minutes.line(folder)


@pytest.mark.parametrize("value", ["nan", "-1", "abc"])
def test_garbled_cpu_figure_fails(tmp_path, value):
    run_folder(tmp_path, "dac", "tt", f"cpu_minutes = {value}\n", 60)
    assert bench_minutes.main(tmp_path) == 1


def test_no_runs_fail(tmp_path):
    assert bench_minutes.main(tmp_path) == 1
