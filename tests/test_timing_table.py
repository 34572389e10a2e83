"""Timing table from a lock-time trace."""

import importlib.util
import json
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SPEC = importlib.util.spec_from_file_location("timing_table", ROOT / "sim/timing_table.py")
timing_table = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(timing_table)

STATUS = {"RESET": 0x00, "BIAS": 0x10, "SEARCH": 0x20, "TRIM": 0x30, "ACQUIRE": 0x40,
          "LOCKED": 0x51}


def step(text, cycle, state, status=None):
    return {"step": text, "cycle": cycle, "time_ns": round(cycle * 3.2, 3), "state": state,
            "status": STATUS[state] if status is None else status}


def known_trace():
    return {
        "cold_start_16": [step("write 0x01 0x10", 2, "RESET"), step("write 0x00 0x01", 3, "RESET"),
                          step("enter BIAS", 4, "BIAS"), step("enter SEARCH", 36, "SEARCH"),
                          step("enter TRIM", 356, "TRIM"), step("enter ACQUIRE", 357, "ACQUIRE"),
                          step("enter LOCKED", 600, "LOCKED")],
        "rate_up": [step("write 0x01 0x18", 900, "LOCKED"), step("enter SEARCH", 901, "SEARCH"),
                    step("enter TRIM", 1221, "TRIM"), step("enter ACQUIRE", 1222, "ACQUIRE"),
                    step("enter LOCKED", 1480, "LOCKED")],
        "rate_down": [step("write 0x01 0x0d", 1800, "LOCKED"),
                      step("enter SEARCH", 1801, "SEARCH"), step("enter TRIM", 2121, "TRIM"),
                      step("enter ACQUIRE", 2122, "ACQUIRE"), step("enter LOCKED", 2420, "LOCKED")],
    }


def write_trace(tmp_path, trace):
    path = tmp_path / "trace.json"
    path.write_text(json.dumps(trace))
    return path


def test_known_trace_gives_known_rows(tmp_path):
    sequences = timing_table.read_trace(write_trace(tmp_path, known_trace()))
    rows = timing_table.sequence_rows(*sequences["cold_start_16"])
    for row in rows:
        print(row)
    assert rows[0] == (-1, pytest.approx(-3.2), "write RATIO = 16", "RESET", "0x00", 0, 0, 0, 0)
    assert rows[1] == (0, 0.0, "write CONTROL = 0x01 (enable)", "RESET", "0x00", 0, 0, 0, 0)
    assert rows[3][:4] == (33, pytest.approx(105.6), "enters SEARCH", "SEARCH")
    assert rows[-1] == (597, pytest.approx(1910.4), "enters LOCKED", "LOCKED", "0x51", 1, 0, 0, 0)

    up = timing_table.sequence_rows(*sequences["rate_up"])
    assert up[0] == (0, 0.0, "write RATIO = 24", "LOCKED", "0x51", 1, 0, 0, 0)
    assert up[-1][:2] == (580, pytest.approx(1856.0))
    assert timing_table.titles(sequences) == {"cold_start_16": "Cold start at ratio 16",
                                              "rate_up": "Rate change from 13 to 24",
                                              "rate_down": "Rate change from 24 to 13"}


def test_document_names_the_run_and_gives_the_lock_times(tmp_path):
    path = write_trace(tmp_path, known_trace())
    output = tmp_path / "timing.md"
    assert timing_table.main([str(path), "--bench", "model", "--corner", "tt",
                              "--commit", "0801b3a", "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith("# Start-up and rate-change timing\n")
    assert "| Cold start at ratio 16 | 1.910 |" in text
    assert "| Rate change from 13 to 24 | 1.856 |" in text
    assert "| Rate change from 24 to 13 | 1.984 |" in text
    assert "model bench run at tt on commit 0801b3a" in text
    assert "| 597 | 1910.4 | enters LOCKED | LOCKED | 0x51 | 1 | 0 | 0 | 0 |" in text


def edited(edit):
    trace = known_trace()
    edit(trace)
    return trace


@pytest.mark.parametrize("label, edit", [
    ("missing sequence", lambda t: t.pop("rate_down")),
    ("unknown sequence", lambda t: t.update(relock=t["rate_up"])),
    ("empty sequence", lambda t: t.update(rate_up=[])),
    ("missing key", lambda t: t["rate_up"][1].pop("status")),
    ("unknown key", lambda t: t["rate_up"][1].update(code=460)),
    ("cycle as text", lambda t: t["rate_up"][1].update(cycle="901")),
    ("unknown state", lambda t: t["rate_up"][1].update(state="CALIBRATE")),
    ("status of another state", lambda t: t["rate_up"][1].update(status=0x40)),
    ("status above 8 bits", lambda t: t["rate_up"][1].update(status=0x120)),
    ("time not at the cycle", lambda t: t["rate_up"][2].update(time_ns=1.0)),
    ("steps out of order", lambda t: t["rate_up"].reverse()),
    ("unknown step", lambda t: t["rate_up"][1].update(step="wait SEARCH")),
    ("entry into another state", lambda t: t["rate_up"][1].update(step="enter TRIM")),
    ("write to an unknown address", lambda t: t["rate_up"][0].update(step="write 0x0f 0x18")),
    ("never locked", lambda t: t["rate_down"].pop()),
    ("no enable", lambda t: t["cold_start_16"][1].update(step="write 0x00 0x02")),
    ("no ratio write", lambda t: t["rate_up"][0].update(step="write 0x03 0x05")),
])
def test_garbled_trace_raises(tmp_path, label, edit):
    with pytest.raises(timing_table.TraceError):
        timing_table.read_trace(write_trace(tmp_path, edited(edit)))
    print(f"{label}: raised")


def test_cold_start_may_keep_the_reset_ratio(tmp_path):
    trace = known_trace()
    trace["cold_start_16"].pop(0)
    sequences = timing_table.read_trace(write_trace(tmp_path, trace))
    assert timing_table.titles(sequences)["cold_start_16"] == "Cold start at ratio 16"
    assert timing_table.sequence_rows(*sequences["cold_start_16"])[0][:3] == \
        (0, 0.0, "write CONTROL = 0x01 (enable)")
    text = timing_table.document(sequences, "model", "tt", "0801b3a")
    assert "writes no ratio, because 16 is the reset value" in text
    assert "reset value" not in timing_table.document(
        timing_table.read_trace(write_trace(tmp_path, known_trace())), "model", "tt", "0801b3a")

    # Refuse a cold start that writes another ratio
    trace["cold_start_16"].insert(0, step("write 0x01 0x11", 2, "RESET"))
    sequences = timing_table.read_trace(write_trace(tmp_path, trace))
    with pytest.raises(timing_table.TraceError):
        timing_table.titles(sequences)


def test_swapped_rate_changes_raise(tmp_path):
    trace = known_trace()
    trace["rate_up"], trace["rate_down"] = trace["rate_down"], trace["rate_up"]
    trace["rate_up"], trace["rate_down"] = (
        [step(s["step"], s["cycle"] - 900, s["state"]) for s in trace["rate_up"]],
        [step(s["step"], s["cycle"] + 900, s["state"]) for s in trace["rate_down"]])
    sequences = timing_table.read_trace(write_trace(tmp_path, trace))
    with pytest.raises(timing_table.TraceError):
        timing_table.titles(sequences)


def test_unreadable_trace_fails(tmp_path):
    with pytest.raises(timing_table.TraceError):
        timing_table.read_trace(tmp_path / "absent.json")
    path = write_trace(tmp_path, known_trace())
    path.write_text(path.read_text()[:-40])
    with pytest.raises(timing_table.TraceError):
        timing_table.read_trace(path)
    path.write_text(json.dumps(edited(lambda t: t["rate_up"][1].update(time_ns=float("nan")))))
    assert "NaN" in path.read_text()
    with pytest.raises(timing_table.TraceError):
        timing_table.read_trace(path)
    output = tmp_path / "timing.md"
    assert timing_table.main([str(path), "--bench", "model", "--corner", "tt",
                              "--commit", "0801b3a", "--output", str(output)]) == 1
    assert not output.exists()
    assert timing_table.main([str(tmp_path / "absent.json"), "--bench", "model", "--corner",
                              "tt", "--commit", "not a commit", "--output", str(output)]) == 1


def test_status_fields_by_bit():
    assert timing_table.status_fields(0x59) == {"lock": 1, "lol": 0, "cal_fail": 0,
                                                "write_error": 1, "state": 5}
    assert timing_table.status_fields(0x66) == {"lock": 0, "lol": 1, "cal_fail": 1,
                                                "write_error": 0, "state": 6}
