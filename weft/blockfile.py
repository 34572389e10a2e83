"""Corner blocks as JSON files."""

import json
import math
import subprocess
from dataclasses import dataclass
from pathlib import Path

from weft import decks, model

RUN_KEYS = ("bench", "corner", "commit")
FILE_KEYS = ("run", "bias_settle_ns", "blocks")
GENERATED_KEY = "generated"


@dataclass(frozen=True)
class BlocksFile:
    """One corner's blocks with the bias start-up time and the run that measured them."""

    blocks: model.CornerBlocks
    bias_settle_ns: float
    run: dict
    generated: str = ""

    @property
    def settle_s(self):
        return self.bias_settle_ns * 1e-9


def source_commit(root=decks.ROOT):
    """The checkout's commit, marked as modified when tracked files differ from it."""
    try:
        commit = subprocess.run(["git", "rev-parse", "HEAD"], cwd=root, capture_output=True,
                                text=True, check=True).stdout.strip()
        changes = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"],
                                 cwd=root, capture_output=True, text=True, check=True).stdout
    except (OSError, subprocess.CalledProcessError) as error:
        raise ValueError(f"the blocks file needs the checkout's commit: {error}") from None
    return commit + ("-modified" if changes.strip() else "")


def file_data(item):
    data = {}
    if item.generated:
        data[GENERATED_KEY] = item.generated
    data.update({"run": dict(item.run), "bias_settle_ns": float(item.bias_settle_ns),
                 "blocks": model.blocks_to_dict(item.blocks)})
    return data


def write(path, item):
    """Write a BlocksFile as JSON, refusing a value that plain JSON cannot hold."""
    check_run(item.run)
    check_settle(item.bias_settle_ns)
    text = json.dumps(file_data(item), indent=1, allow_nan=False)
    Path(path).write_text(text + "\n")


def check_run(run):
    if not isinstance(run, dict) or sorted(run) != sorted(RUN_KEYS):
        raise ValueError(f"the run needs exactly the keys {RUN_KEYS}, not {run!r}")
    for key in RUN_KEYS:
        if not isinstance(run[key], str) or not run[key]:
            raise ValueError(f"the run's {key} must be text, not {run[key]!r}")


def check_settle(value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) \
            or not math.isfinite(value) or not value > 0:
        raise ValueError(f"bias_settle_ns must be a positive number, not {value!r}")


def read(path):
    """The BlocksFile in path; raises ValueError on a missing, unknown or garbled entry."""
    path = Path(path)
    try:
        data = json.loads(path.read_text(), parse_constant=refuse_constant)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: {error}") from None
    if not isinstance(data, dict):
        raise ValueError(f"{path} must hold a mapping")
    missing = sorted(set(FILE_KEYS) - set(data))
    unknown = sorted(set(data) - set(FILE_KEYS) - {GENERATED_KEY})
    if missing or unknown:
        raise ValueError(f"{path}: missing keys {missing}, unknown keys {unknown}")
    generated = data.get(GENERATED_KEY, "")
    if not isinstance(generated, str) or (GENERATED_KEY in data and not generated):
        raise ValueError(f"{path}: {GENERATED_KEY} must be a sentence")
    try:
        check_run(data["run"])
        check_settle(data["bias_settle_ns"])
        blocks = model.blocks_from_dict(data["blocks"])
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from None
    if blocks.corner != data["run"]["corner"]:
        raise ValueError(f"{path}: blocks of corner {blocks.corner} in a run at "
                         f"{data['run']['corner']}")
    return BlocksFile(blocks, float(data["bias_settle_ns"]), data["run"], generated)


def refuse_constant(name):
    raise ValueError(f"{name} is not a number that plain JSON holds")
