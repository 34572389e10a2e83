"""Folded unary DAC cells"""

import re

import numpy as np
import pytest

from weft import decks, fold, loop, spice
from weft.loop import Divider, Trace
from weft.presets import Presets

DAC_CELL = decks.ROOT / "cells/dac.sp"


def devices(text):
    return [line for line in text.splitlines() if line[:1].upper() == "N"]


def multiplier(line):
    found = re.search(r"\bm=(\d+)", line)
    return int(found.group(1)) if found else 1


def test_held_code_folds_into_on_and_off_groups():
    print("groups of held codes")
    assert fold.fixed_groups(619) == [list(range(1, 20)), list(range(20, 32))]
    assert fold.fixed_groups(20) == [list(range(1, 32))]
    assert fold.fixed_groups(1023) == [list(range(1, 32))]
    with pytest.raises(ValueError):
        fold.fixed_groups(1024)


def test_moving_code_keeps_the_cells_around_its_nearest_boundary():
    print("groups about a moving code, on both sides of a cell's middle")
    single = lambda groups: [group[0] for group in groups if len(group) == 1]
    assert single(fold.moving_groups(630)) == [19, 20, 21]
    assert single(fold.moving_groups(610)) == [18, 19, 20]
    assert fold.moving_groups(630)[0] == list(range(1, 19))
    assert fold.moving_groups(610)[-1] == list(range(21, 32))
    assert single(fold.moving_groups(5)) == [1, 2]


def test_folded_dac_keeps_every_cells_devices_and_the_ports():
    print("folded DAC at code 619 against the whole DAC")
    whole = DAC_CELL.read_text()
    ports, _ = fold.subcircuit_body(whole, "dac")
    text = fold.grouped_dac(DAC_CELL, fold.moving_groups(630))
    assert text.splitlines()[0] == ".subckt dac_grouped " + " ".join(ports)
    kept = devices(text)
    steer = {line.split()[2]: multiplier(line) for line in kept if line.startswith("Nsteer_cell")}
    assert steer == {"unitb1": 18, "unitb19": 1, "unitb20": 1, "unitb21": 1, "unitb22": 10}

    # Count each device once for every cell it stands for
    unary = lambda lines: sum(multiplier(line) for line in lines if "cell" in line.split()[0])
    assert unary(kept) == unary(devices(whole)) == 31 * 10
    assert len([line for line in text.splitlines() if line.startswith("Cw_unitb")]) == 31
    assert len(kept) == 5 * 4 + 2 + 5 * 6


def test_garbled_dac_fails(tmp_path):
    print("a cell that differs, a missing cell and a missing subcircuit")
    whole = DAC_CELL.read_text()
    odd = tmp_path / "odd.sp"
    odd.write_text(whole.replace("Nsteer_cell7 vctl unitb7 cell7 vdd pmos_rvt l=20n nfin=1",
                                 "Nsteer_cell7 vctl unitb7 cell7 vdd pmos_rvt l=20n nfin=2"))
    with pytest.raises(spice.SpiceError, match="cell 7"):
        fold.grouped_dac(odd, fold.fixed_groups(619))
    short = tmp_path / "short.sp"
    short.write_text(re.sub(r"^Ndump_cell12 .*$", "", whole, flags=re.MULTILINE))
    with pytest.raises(spice.SpiceError, match="cell 12"):
        fold.grouped_dac(short, fold.fixed_groups(619))
    with pytest.raises(spice.SpiceError, match="0 subcircuits"):
        fold.grouped_dac(DAC_CELL, fold.fixed_groups(619), name="dac2")
    with pytest.raises(spice.SpiceError, match="once each"):
        fold.grouped_dac(DAC_CELL, [list(range(1, 20)), list(range(19, 32))])


def test_code_record_inside_the_fold_passes_and_outside_fails():
    groups = fold.moving_groups(619)
    fold.check_codes(np.array([619, 545.5, 544, 671.9]), groups)
    for codes in ([619, 543.97], [671, 672], [672, 619]):
        with pytest.raises(fold.FoldError, match="not exact"):
            fold.check_codes(np.array(codes), groups)
    with pytest.raises(fold.FoldError, match="empty"):
        fold.check_codes(np.array([]), groups)


def test_core_takes_the_folded_dac():
    text = fold.core_with("dac_grouped", decks.ROOT / "levels/pll_core.sp")
    assert [line.split()[-1] for line in text.splitlines() if line.startswith("Xdac")] \
        == ["dac_grouped"]
    with pytest.raises(spice.SpiceError):
        fold.core_with("dac_grouped", decks.ROOT / "levels/vco.sp")


def test_settling_run_outside_the_fold_runs_again_whole(monkeypatch, tmp_path):
    print("settling run whose code leaves the folded range")
    presets = Presets(band=8, code=619, vctl_v=0.4, lnf_per_vctl=(0.0, 0.0, 22.0),
                      c_vctl_f=700e-15, c_diode_f=1e-15, c_dac_f=200e-15, gm_s=300e-6,
                      nodeset={"vbp": 0.45})
    corner = spice.Corner("tt", 0.7, 25.0, tmp_path / "h", DAC_CELL, tmp_path)
    records = iter([[619, 540], [619, 540]])
    decks_run = []
    monkeypatch.setattr(spice, "run_with_retries",
                        lambda deck, folder, retries: decks_run.append(deck.read_text()))
    monkeypatch.setattr(loop, "read_settling", lambda folder, vdd, seconds: Trace(
        np.zeros(1), np.zeros(1), np.array(next(records)), np.zeros(2), seconds, {}))
    trace = loop.run_settling(corner, presets, tmp_path, 8, Divider(95e-12, 1.6e-9))
    assert trace.codes.tolist() == [619, 540]
    assert [" dac_grouped\n" in deck for deck in decks_run] == [True, False]
    assert " dac\n" in decks_run[1]
