"""Results table of the README from a sign-off run."""

import csv
import sys
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
START = "<!-- results table: written by sim/results_table.py from build/signoff/pll/spec/values.csv -->"
END = "<!-- end of results table -->"

# Source of each bench's figures
SOURCES = {
    "vco": "transistors",
    "div": "transistors",
    "pfdcp": "transistors",
    "dac": "transistors, 30 fixed mismatch seeds",
    "startup": "transistors",
    "loop": "settling run (transistor detector, pump, DAC, bias and flop, fitted ring) "
            "and transistor run",
    "model": "model from this corner's transistor block runs",
    "reset": "RTL in Icarus and Yosys",
    "logic": "RTL in Verilator around the model at tt",
}


def read_rows(config):
    """Every row of the configuration and its included limits, by name."""
    data = tomllib.loads(config.read_text())
    rows = {}
    include = data.get("include")
    if include:
        rows.update(read_rows(ROOT / include))
    for spec in data.get("spec", []):
        rows[spec["name"]] = spec
    return rows


def read_values(path, corner):
    """The figure of each row at one corner, as the run wrote it."""
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        missing = {"row", "where", "value", "unit"} - set(reader.fieldnames or [])
        if missing:
            raise ValueError(f"{path}: no column {', '.join(sorted(missing))}")
        for record in reader:
            if record["where"].split("/")[0] == corner:
                values[record["row"]] = record["value"]
    return values


def read_pending(path):
    names = set()
    for line in path.read_text().splitlines():
        key = line.split()[0] if line.strip() and not line.startswith("#") else ""
        if key.startswith("pll:spec:"):
            names.add(key.split(":")[2])
    return names


def limit_text(spec):
    parts = []
    if "min" in spec:
        parts.append(f"at least {spec['min']}")
    if "max" in spec:
        parts.append(f"at most {spec['max']}")
    return " and ".join(parts) + (f" {spec['unit']}" if spec.get("unit") else "")


def meets(spec, value):
    number = float(value)
    return ("min" not in spec or number >= spec["min"]) and ("max" not in spec or number <= spec["max"])


def status(spec, value, pending, others):
    """Status at tt, with the corners where the row is missed."""
    if value in (None, ""):
        return "not measured"
    text = "met" if meets(spec, value) else "not met"
    missed = [corner for corner, other in others.items()
              if other not in (None, "") and not meets(spec, other)]
    if missed:
        text += f" at tt, missed at {' and '.join(missed)}"
    if (missed or not meets(spec, value)) and spec["name"] in pending:
        text += ", pending"
    return text


# Figures that no row judges, printed beside the table
EXTRAS = {
    "loop": ("settling_locked", "dac_spread_lsb", "first_state", "fine_step_cycle", "spur_cycles",
             "limit_tone_dbc", "settling_model_err_pct", "step_rate_err_pct", "step_gap_pct",
             "check_count_ok", "check_sign_ok", "preset_band", "preset_code", "preset_trim",
             "model_g", "model_pole_mhz", "settling_minutes", "check_minutes"),
}


def read_printed(log):
    """'name = number' lines of a bench's log."""
    found = {}
    for line in log.read_text().splitlines():
        name, equals, value = line.partition(" = ")
        if equals:
            try:
                found[name.strip()] = float(value)
            except ValueError:
                continue
    return found


def extras_table(bench, printed):
    names = EXTRAS[bench]
    missing = [name for name in names if name not in printed]
    if missing:
        raise ValueError(f"the {bench} log at tt lacks {', '.join(missing)}")
    lines = [f"| {bench.capitalize()} figure at tt | Value |", "|---|---|"]
    lines += [f"| `{name}` | {printed[name]:.4g} |" for name in names]
    return "\n".join(lines)


def table(rows, values, pending, run, others):
    lines = ["| Row | Figure at tt | Limit | Status | Bench and source |", "|---|---|---|---|---|"]
    for name, spec in rows.items():
        if spec.get("corners") and "tt" not in spec["corners"]:
            continue
        bench = spec["figure"].split(".")[0]
        value = values.get(name)
        shown = f"{float(value):.4g}" if value not in (None, "") else "none"
        elsewhere = {corner: figures.get(name) for corner, figures in others.items()}
        lines.append(f"| `{name}` | {shown} | {limit_text(spec)} | "
                     f"{status(spec, value, pending, elsewhere)} | "
                     f"`{bench}`, {SOURCES.get(bench, 'model or bench not built yet')} |")
    lines.append("")
    lines.append(f"Figures from {run}.")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 2:
        print("usage: results_table.py VALUES_CSV RUN_NAME", file=sys.stderr)
        return 2
    values = read_values(Path(argv[0]), "tt")
    others = {corner: read_values(Path(argv[0]), corner) for corner in ("ss", "ff")}
    extras = "\n\n".join(
        extras_table(bench, read_printed(Path(argv[0]).parent / bench / "tt" / "command.log"))
        for bench in EXTRAS)
    if not values:
        print(f"{argv[0]} holds no figure at tt", file=sys.stderr)
        return 1
    rows = read_rows(ROOT / "signoff/pll.toml")
    pending = read_pending(ROOT / "signoff/pending")
    readme = ROOT / "README.md"
    text = readme.read_text()
    if START not in text or END not in text:
        print("README.md has no results-table markers", file=sys.stderr)
        return 1
    head, rest = text.split(START, 1)
    _, tail = rest.split(END, 1)
    readme.write_text(head + START + "\n" + table(rows, values, pending, argv[1], others) + "\n\n"
                      + extras + "\n" + END + tail)
    print(f"results table written from {argv[0]}: {len(values)} figures at tt")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
