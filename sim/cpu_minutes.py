"""CPU minutes from bash's times."""

import re
import sys

# One field of times, such as 12m3.456s
FIELD = re.compile(r"^(\d+)m(\d+(?:\.\d+)?)s$")


def seconds(field):
    match = FIELD.match(field)
    if not match:
        raise ValueError(f"unreadable times field {field!r}")
    return int(match.group(1)) * 60 + float(match.group(2))


def cpu_minutes(text):
    """User plus system minutes of the shell and its children, from the two lines of times."""
    lines = [line.split() for line in text.strip().splitlines()]
    if len(lines) != 2 or any(len(fields) != 2 for fields in lines):
        raise ValueError(f"times gave {len(lines)} lines, expected two of two fields")
    minutes = sum(seconds(field) for fields in lines for field in fields) / 60

    # Refuse a zero, which is what times gives when it runs in a subshell
    if minutes <= 0:
        raise ValueError("times gave no CPU time, so it did not run in the CI shell")
    return minutes


def main():
    try:
        value = cpu_minutes(sys.stdin.read())
    except ValueError as error:
        print(f"ci cpu minutes: {error}", file=sys.stderr)
        return 1
    print(f"ci cpu minutes: {value:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
