"""Print each bench run's wall and CPU minutes from its run folder."""

import re
import sys
from pathlib import Path

# Pair the file written at a run's start with the log closed at its end
PAIRS = (("run.sp", "run.log"), ("command.log.cmd", "command.log"))
CPU_LINE = re.compile(r"^cpu_minutes\s*=\s*(\S+)\s*$", re.MULTILINE)


def minutes(folder):
    for first, last in PAIRS:
        start, end = folder / first, folder / last
        if start.is_file() and end.is_file():
            return (end.stat().st_mtime - start.stat().st_mtime) / 60
    return None


def cpu_minutes(folder):
    """The last cpu_minutes figure that the bench printed, or None where it printed none."""
    log = folder / "command.log"
    if not log.is_file():
        return None
    found = CPU_LINE.findall(log.read_text(errors="replace"))
    if not found:
        return None
    value = float(found[-1])
    if not value >= 0:
        raise ValueError(f"{log}: cpu_minutes = {found[-1]}")
    return value


def line(folder):
    wall, cpu = minutes(folder), cpu_minutes(folder)
    wall_text = "no start or end file" if wall is None else f"{wall:.1f} min wall"
    cpu_text = "no cpu_minutes figure" if cpu is None else f"{cpu:.1f} min CPU"
    return f"bench {folder.parent.name} at {folder.name}: {wall_text}, {cpu_text}"


def main(root):
    runs = sorted(path for path in Path(root).glob("spec/*/*") if path.is_dir())
    if not runs:
        print(f"no bench runs under {root}", file=sys.stderr)
        return 1
    status = 0
    for folder in runs:
        try:
            print(line(folder))
        except ValueError as error:
            print(f"bench {folder.parent.name} at {folder.name}: {error}", file=sys.stderr)
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/pll"))
