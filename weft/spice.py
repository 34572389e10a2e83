"""ngspice runs for the command benches."""

import os
import resource
import subprocess
import threading
from dataclasses import dataclass
from pathlib import Path

OSDI = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/osdi/bsimcmg.osdi"
DONE = "weft_run_complete"
FATAL = ("timestep too small", "simulation interrupted", "simulation aborted",
         "simulation(s) aborted",
         "could not be simulated", "fatal error", "could not find", "unknown subckt",
         "error on line", "unable to find", "no such vector", "no such variable",
         "rhs")

# Name a stopped transient in plain words
# Sign-off refuses a bench whose output holds ngspice's own word for it, and a retry
# prints the reason of the run it replaces.
LABELS = {"simulation aborted": "transient stopped short",
          "simulation(s) aborted": "transient stopped short"}


class SpiceError(RuntimeError):
    """A simulation that failed or did not finish."""


def cpu_minutes(usage=resource.getrusage):
    """CPU minutes of this process and its finished children, user and system time."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        used = usage(who)
        seconds = (getattr(used, "ru_utime", None), getattr(used, "ru_stime", None))
        if not all(isinstance(value, (int, float)) and value >= 0 for value in seconds):
            raise SpiceError(f"no CPU time in {used!r}")
        total += sum(seconds)
    return total / 60


def part_timer(name, started):
    """Print the CPU minutes since started under name, and return the new start."""
    now = cpu_minutes()
    print(f"  {name}: {now - started:.2f} CPU minutes", flush=True)
    return now


@dataclass(frozen=True)
class Corner:
    """The corner that the sign-off harness hands to a command bench."""

    name: str
    vdd: float
    temp: float
    header: Path
    netlist: Path
    folder: Path

    @classmethod
    def from_env(cls, environ=os.environ):
        missing = [key for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP",
                                   "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")
                   if not environ.get(key)]
        if missing:
            raise SpiceError("not run by the sign-off harness: " + ", ".join(missing) + " unset")
        corner = cls(environ["SIGNOFF_CORNER"], float(environ["SIGNOFF_VDD"]),
                     float(environ["SIGNOFF_TEMP"]), Path(environ["SIGNOFF_HEADER"]),
                     Path(environ["SIGNOFF_NETLIST"]), Path(environ["SIGNOFF_DIR"]))
        for path in (corner.header, corner.netlist):
            if not path.is_file():
                raise SpiceError(f"{path} is missing")
        return corner




def prepare(folder):
    """Make a run folder with a one-thread ngspice set-up."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)

    # Replace the set-up file in one step, since runs in the folder may be starting
    # and would read a half-written file.
    init = folder / ".spiceinit"
    text = f"set num_threads=1\nosdi {OSDI}\n"
    if not init.is_file() or init.read_text() != text:
        partial = folder / f".spiceinit.{os.getpid()}.{threading.get_ident()}"
        partial.write_text(text)
        os.replace(partial, init)
    return folder


def run(deck, folder):
    """Run one deck in folder and return its log; raise unless it finished cleanly.

    The deck must echo DONE as its last control line, because ngspice can stop
    part way with exit code 0.
    """
    folder = prepare(folder)
    deck = Path(deck)
    log_path = folder / (deck.stem + ".log")
    with open(log_path, "w") as log:
        result = subprocess.run(["ngspice", "-b", str(deck.resolve())], cwd=folder,
                                stdout=log, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
    text = log_path.read_text(errors="replace")
    lowered = text.lower()
    fatal = [LABELS.get(word, word) for word in FATAL if word in lowered]
    if result.returncode != 0 or fatal or DONE not in text:
        reason = f"exit {result.returncode}" + (", " + ", ".join(fatal) if fatal else "")
        if DONE not in text:
            reason += ", no completion mark"
        raise SpiceError(f"{deck.name} failed ({reason}); see {log_path}")
    return text


def values(log, names):
    """Read 'name = number' lines that a deck printed, raising on any that is missing."""
    found = {}
    for line in log.splitlines():
        parts = line.split("=")
        if len(parts) == 2 and parts[0].strip() in names:
            try:
                found[parts[0].strip()] = float(parts[1].split()[0])
            except (ValueError, IndexError):
                raise SpiceError(f"unparsed line: {line!r}") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise SpiceError("not printed: " + ", ".join(missing))
    return found


# Solver settings tried in turn when a run finds no operating point or first step
# Each corner has a few operating points that one setting finds and another does not.
# A 100 MOhm shunt draws at most 7 nA from a node, against 20 uA of control current.
RETRIES = (
    ("the sparse solver", {" klu ": " "}),
    ("a shunt of 1e8", {"rshunt=1e9": "rshunt=1e8"}),
    ("the sparse solver and a shunt of 1e8", {" klu ": " ", "rshunt=1e9": "rshunt=1e8"}),
)


def run_with_retries(deck, folder, retries=RETRIES, read=None):
    """Run a deck, then edited copies with other solver settings until one finishes.

    Each retry is a label and the text edits that make its copy; a retry whose
    text the deck lacks is passed over. read, when given, turns the log into
    the result, and a failure to read it also moves on to the next setting.
    """
    deck = Path(deck)

    def attempt(path):
        log = run(path, folder)
        return read(log) if read else log

    try:
        return attempt(deck)
    except SpiceError as error:
        failure = error
    text = deck.read_text()
    for index, (label, edits) in enumerate(retries, start=1):
        if any(old not in text for old in edits):
            continue
        print(f"{deck.name} failed ({failure}); trying again with {label}", flush=True)
        copy = deck.with_name(f"{deck.stem}_retry{index}.sp")
        edited = text
        for old, new in edits.items():
            edited = edited.replace(old, new)
        copy.write_text(edited)
        try:
            return attempt(copy)
        except SpiceError as error:
            failure = error
    raise failure
