"""Start-up and rate-change timing table from a lock-time trace."""

import argparse
import json
import math
import re
import sys
from pathlib import Path

SCRIPT = "sim/timing_table.py"
REFERENCE_NS = 3.2
STEP_KEYS = ("step", "cycle", "time_ns", "state", "status")
STATES = ("RESET", "BIAS", "SEARCH", "TRIM", "ACQUIRE", "LOCKED", "FAIL")
SEQUENCES = ("cold_start_16", "rate_up", "rate_down")
COLD_RATIO = 16
REGISTERS = {0x00: "CONTROL", 0x01: "RATIO", 0x02: "STATUS", 0x03: "BAND", 0x04: "CODE_LO",
             0x05: "CODE_HI", 0x06: "STEP", 0x07: "BALANCE", 0x08: "SPAN",
             **{0x10 + band: f"TRIM{band}" for band in range(16)}}
CONTROL_BITS = ("enable", "preset", "relock", "band_override", "dac_override")
ADDRESS_CONTROL = 0x00
ADDRESS_RATIO = 0x01
ENABLE = 0x01
WRITE = re.compile(r"^write 0x([0-9a-f]{2}) 0x([0-9a-f]{2})$")
ENTER = re.compile(r"^enter ([A-Z]+)$")

# STATUS fields as (name, lowest bit, width)
STATUS_FIELDS = (("lock", 0, 1), ("lol", 1, 1), ("cal_fail", 2, 1), ("write_error", 3, 1),
                 ("state", 4, 3))


class TraceError(ValueError):
    """A trace that cannot be read as the lock runs' steps."""


def status_fields(value):
    return {name: (value >> low) & ((1 << width) - 1) for name, low, width in STATUS_FIELDS}


def checked_step(step, where):
    """One step with its keys and types checked, and its action decoded."""
    if not isinstance(step, dict) or sorted(step) != sorted(STEP_KEYS):
        raise TraceError(f"{where}: a step needs exactly the keys {STEP_KEYS}, not {step!r}")
    text, cycle, time_ns, state, status = (step[key] for key in STEP_KEYS)
    if not isinstance(text, str) or not isinstance(state, str):
        raise TraceError(f"{where}: step and state must be text")
    for name, value in (("cycle", cycle), ("status", status)):
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise TraceError(f"{where}: {name} {value!r} is not a count")
    if isinstance(time_ns, bool) or not isinstance(time_ns, (int, float)) \
            or not math.isfinite(time_ns):
        raise TraceError(f"{where}: time_ns {time_ns!r} is not a number")
    if state not in STATES:
        raise TraceError(f"{where}: unknown state {state!r}")
    if status > 0xFF:
        raise TraceError(f"{where}: STATUS {status} does not fit 8 bits")
    code = status_fields(status)["state"]
    if code >= len(STATES) or STATES[code] != state:
        raise TraceError(f"{where}: STATUS {status:#04x} does not read state {state}")

    # Decode the action
    write = WRITE.match(text)
    enter = ENTER.match(text)
    if write:
        address, value = int(write.group(1), 16), int(write.group(2), 16)
        if address not in REGISTERS:
            raise TraceError(f"{where}: write to unknown address {address:#04x}")
        action = ("write", address, value)
    elif enter:
        if enter.group(1) != state:
            raise TraceError(f"{where}: the step enters {enter.group(1)} in state {state}")
        action = ("enter", enter.group(1))
    else:
        raise TraceError(f"{where}: unknown step {text!r}")
    return {"action": action, "cycle": cycle, "time_ns": float(time_ns), "state": state,
            "status": status}


def origin(steps, name):
    """Index of the step that starts the sequence: enable for a cold start, else the ratio write."""
    for index, step in enumerate(steps):
        action = step["action"]
        if action[0] != "write":
            continue
        if name.startswith("cold") and action[1] == ADDRESS_CONTROL and action[2] & ENABLE:
            return index
        if not name.startswith("cold") and action[1] == ADDRESS_RATIO:
            return index
    raise TraceError(f"{name}: no step starts the sequence")


def read_trace(path):
    """The three sequences of a trace, each a list of checked steps.

    Raises TraceError on a missing or unknown sequence, a garbled step, steps out of
    order in cycle or time, a time that is not the cycle's at the reference period, or
    a sequence that never enters LOCKED.
    """
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=refuse_constant)
    except (OSError, ValueError) as error:
        raise TraceError(f"{path}: {error}") from None
    if not isinstance(data, dict) or sorted(data) != sorted(SEQUENCES):
        found = sorted(data) if isinstance(data, dict) else type(data).__name__
        raise TraceError(f"{path}: the trace needs exactly {SEQUENCES}, not {found}")
    sequences = {}
    for name in SEQUENCES:
        if not isinstance(data[name], list) or not data[name]:
            raise TraceError(f"{path}: {name} holds no steps")
        steps = [checked_step(step, f"{name} step {index}")
                 for index, step in enumerate(data[name])]
        for before, after in zip(steps, steps[1:]):
            if after["cycle"] < before["cycle"] or after["time_ns"] < before["time_ns"]:
                raise TraceError(f"{path}: {name} steps run back in cycle or time")
        for step in steps:
            if abs(step["time_ns"] - step["cycle"] * REFERENCE_NS) > 0.01:
                raise TraceError(f"{path}: {name} cycle {step['cycle']} is not at "
                                 f"{step['time_ns']} ns with a {REFERENCE_NS} ns reference")
        start = origin(steps, name)
        if not any(step["action"] == ("enter", "LOCKED") for step in steps[start:]):
            raise TraceError(f"{path}: {name} never enters LOCKED")
        sequences[name] = (steps, start)
    return sequences


def refuse_constant(name):
    raise ValueError(f"{name} is not a number that plain JSON holds")


def action_text(action):
    if action[0] == "enter":
        return f"enters {action[1]}"
    _, address, value = action
    register = REGISTERS[address]
    if address == ADDRESS_CONTROL:
        bits = [name for bit, name in enumerate(CONTROL_BITS) if value >> bit & 1]
        return f"write {register} = {value:#04x} ({', '.join(bits) or 'all clear'})"
    if address == ADDRESS_RATIO:
        return f"write {register} = {value}"
    return f"write {register} = {value:#04x}"


def sequence_rows(steps, start):
    """Table rows of one sequence, with cycle and time counted from its starting step."""
    zero = steps[start]
    rows = []
    for step in steps:
        fields = status_fields(step["status"])
        rows.append((step["cycle"] - zero["cycle"], step["time_ns"] - zero["time_ns"],
                     action_text(step["action"]), step["state"], f"{step['status']:#04x}",
                     fields["lock"], fields["lol"], fields["cal_fail"], fields["write_error"]))
    return rows


def lock_time_ns(steps, start):
    for step in steps[start:]:
        if step["action"] == ("enter", "LOCKED"):
            return step["time_ns"] - steps[start]["time_ns"]
    raise TraceError("the sequence never enters LOCKED")


def ratios_written(steps, start):
    return [step["action"][2] for step in steps[:start + 1]
            if step["action"][0] == "write" and step["action"][1] == ADDRESS_RATIO]


def titles(sequences):
    """Section titles, with the rate changes' ratios taken from the trace's own writes.

    A cold start may leave RATIO at its reset value of 16, but a ratio that it writes
    must be 16.
    """
    cold = ratios_written(*sequences["cold_start_16"])
    up = ratios_written(*sequences["rate_up"])
    down = ratios_written(*sequences["rate_down"])
    if cold and cold[-1] != COLD_RATIO:
        raise TraceError(f"the cold start at {COLD_RATIO} writes ratio {cold[-1]}")
    if not up or not down:
        raise TraceError("a rate change holds no ratio write")
    if down[-1] >= up[-1]:
        raise TraceError(f"the rate change up writes {up[-1]} and down {down[-1]}")
    return {"cold_start_16": f"Cold start at ratio {COLD_RATIO}",
            "rate_up": f"Rate change from {down[-1]} to {up[-1]}",
            "rate_down": f"Rate change from {up[-1]} to {down[-1]}"}


def table_lines(rows):
    lines = ["| Cycle | Time (ns) | Step | State | STATUS | lock | lol | cal_fail | write_error |",
             "|---:|---:|---|---|---|---:|---:|---:|---:|"]
    for cycle, time_ns, text, state, status, lock, lol, cal_fail, write_error in rows:
        lines.append(f"| {cycle} | {time_ns:.1f} | {text} | {state} | {status} | {lock} | "
                     f"{lol} | {cal_fail} | {write_error} |")
    return lines


def document(sequences, bench, corner, commit):
    names = titles(sequences)
    times = {name: lock_time_ns(*sequences[name]) / 1e3 for name in SEQUENCES}
    lines = [
        "# Start-up and rate-change timing",
        "",
        "You start the PLL by writing the ratio to RATIO (0x01) and then setting `enable` in "
        "CONTROL (0x00). The sequencer waits in BIAS for the bias line, searches the band with "
        "the pump off, loads the band's trim, acquires with the pump on and enters LOCKED once "
        "a whole lock window has passed at the fine step. You change the rate by writing RATIO "
        "while the loop is locked, and the sequencer then searches the band again. The divider "
        "takes the new ratio at a later edge of the divided clock, and the search waits for it "
        "before its first count. In both "
        "cases you poll STATUS (0x02) until `lock` (bit 0) reads 1, and a `cal_fail` (bit 2) "
        "means that the sequencer has stopped without a lock. The state field (bits 6:4) shows "
        "how far the sequence has come, and `write_error` (bit 3) reads 1 after a write that "
        "was refused.",
        "",
        "Each table lists the register writes and every state that the sequencer enters, with "
        "what STATUS reads in that cycle. Cycles are reference cycles counted from the write "
        f"that starts the sequence, and the times are at {1e3 / REFERENCE_NS:.1f} MHz. Writes "
        "before that one have negative cycles.",
        "",
        "| Sequence | Time to LOCKED (us) |",
        "|---|---:|",
    ]
    lines += [f"| {names[name]} | {times[name]:.3f} |" for name in SEQUENCES]
    if not ratios_written(*sequences["cold_start_16"]):
        lines += ["", f"The cold start at ratio {COLD_RATIO} writes no ratio, because "
                  f"{COLD_RATIO} is the reset value of RATIO."]
    for name in SEQUENCES:
        lines += ["", f"## {names[name]}", ""] + table_lines(sequence_rows(*sequences[name]))
    lines += ["", "## Source", "",
              f"This document is generated by `{SCRIPT}` from the trace of the {bench} bench "
              f"run at {corner} on commit {commit}. Rerun the script on a new trace instead of "
              "editing it. The trace comes from the RTL in Verilator closed around the "
              "phase-domain model with that run's block measurements, so the times are model "
              "times, not transistor times.", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Write the timing table from a trace.json.")
    parser.add_argument("trace", help="trace.json of a logic bench or model bench run")
    parser.add_argument("--bench", required=True, help="bench that wrote the trace")
    parser.add_argument("--corner", required=True, help="corner of the run")
    parser.add_argument("--commit", required=True, help="commit of the run")
    parser.add_argument("--output", default="doc/timing.md", help="document to write")
    args = parser.parse_args(argv)
    if not re.fullmatch(r"[0-9a-f]{7,40}", args.commit):
        print(f"timing_table failed: {args.commit!r} is not a commit", file=sys.stderr)
        return 1
    try:
        print(f"reading {args.trace}", flush=True)
        sequences = read_trace(args.trace)
        text = document(sequences, args.bench, args.corner, args.commit)
    except TraceError as error:
        print(f"timing_table failed: {error}", file=sys.stderr)
        return 1
    Path(args.output).write_text(text)
    for name, (steps, start) in sequences.items():
        print(f"{name}: {len(steps)} steps, LOCKED {lock_time_ns(steps, start):.1f} ns after "
              "its start", flush=True)
    print(f"wrote {args.output}", flush=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())
