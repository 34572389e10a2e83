"""Run retries and value parsing."""

import subprocess
import sys

import pytest

from weft import spice


def test_retries_edit_in_order_until_one_finishes(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.options method=trap klu rshunt=1e9\n.end\n")
    tried = []

    def fake_run(path, folder):
        text = path.read_text()
        tried.append(path.name)
        if "rshunt=1e8" in text and " klu " in text:
            return "done"
        raise spice.SpiceError(f"{path.name} failed")

    monkeypatch.setattr(spice, "run", fake_run)
    assert spice.run_with_retries(deck, tmp_path) == "done"
    assert tried == ["run.sp", "run_retry1.sp", "run_retry2.sp"]
    assert " klu " not in (tmp_path / "run_retry1.sp").read_text()


def test_retries_raise_the_last_failure(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.options method=trap klu rshunt=1e9\n.end\n")

    def fake_run(path, folder):
        raise spice.SpiceError(f"{path.name} failed")

    monkeypatch.setattr(spice, "run", fake_run)
    with pytest.raises(spice.SpiceError, match="run_retry3.sp"):
        spice.run_with_retries(deck, tmp_path)


def test_values_parse_and_refuse(tmp_path):
    log = "f = 5.0E+09\nvctl = 0.4\nother line\n"
    assert spice.values(log, ["f", "vctl"]) == {"f": 5e9, "vctl": 0.4}
    with pytest.raises(spice.SpiceError):
        spice.values(log, ["f", "ictl"])
    with pytest.raises(spice.SpiceError):
        spice.values("f = \n", ["f"])


def test_retries_move_on_when_the_log_cannot_be_read(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.options method=trap klu rshunt=1e9\n.end\n")
    monkeypatch.setattr(spice, "run", lambda path, folder: "f = 1\n" if "retry2" in path.name
                        else "nothing printed\n")
    found = spice.run_with_retries(deck, tmp_path, read=lambda log: spice.values(log, ["f"]))
    assert found == {"f": 1.0}


def test_run_refuses_a_transient_that_stopped_short(tmp_path, monkeypatch):
    deck = tmp_path / "run.sp"
    deck.write_text("title\n.end\n")

    def fake_short(command, cwd, stdout, stderr, stdin):
        stdout.write("tran simulation(s) aborted\n" f"{spice.DONE}\n")
        stdout.flush()
        return type("Result", (), {"returncode": 0})()

    monkeypatch.setattr(spice.subprocess, "run", fake_short)
    with pytest.raises(spice.SpiceError, match="transient stopped short") as raised:
        spice.run(deck, tmp_path)
    assert "aborted" not in str(raised.value)
