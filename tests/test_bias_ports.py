"""Bias cell ports and the decks that instance it."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
INSTANCE = re.compile(r"\bXbias\w*\s+([^\"\n]*?)\s+bias\b")


def ports(text):
    found = re.search(r"^\.subckt bias\s+(.*)$", text, re.MULTILINE)
    if not found:
        raise ValueError("no .subckt bias line")
    return found.group(1).split()


def instances(paths):
    found = []
    for path in paths:
        found += [(path.name, match.group(1).split())
                  for match in INSTANCE.finditer(path.read_text())]
    return found


def test_bias_has_no_nmos_output():
    print("bias ports")
    names = ports((ROOT / "cells/bias.sp").read_text())
    assert names == ["en", "vbp", "vdd", "vss"]


def test_every_instance_matches_the_ports():
    print("every deck that instances the bias")
    count = len(ports((ROOT / "cells/bias.sp").read_text()))
    paths = (sorted((ROOT / "benches").glob("*.sp")) + sorted((ROOT / "levels").glob("*.sp"))
             + sorted((ROOT / "weft").glob("*.py")))
    found = instances(paths)
    assert len({name for name, _ in found}) >= 8
    wrong = [(name, nodes) for name, nodes in found if len(nodes) != count]
    assert not wrong


def test_a_stale_instance_is_caught(tmp_path):
    print("an instance with the old vbn node fails")
    deck = tmp_path / "old.sp"
    deck.write_text("Xbias en vbp vbn vdd 0 bias\n")
    (nodes,) = [nodes for _, nodes in instances([deck])]
    assert len(nodes) == 5


def test_missing_subckt_fails():
    with pytest.raises(ValueError):
        ports("* no cell here\n")
