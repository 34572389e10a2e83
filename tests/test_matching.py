"""Pump and detector matching."""

import re
from pathlib import Path

import numpy as np
import pytest

from weft import matching, spice
from weft.flop import transistor_count, with_mismatch
from weft.wave import WaveError

ROOT = Path(__file__).resolve().parent.parent
ICTL_A = 20e-6
IDLE_A = -1e-9

# A stack of three fins on a private middle node, a two-fin switch on a shared node, one fin
STACK = [
    ".subckt leg gate out vdd vss",
    "Na mid gate vss vss nmos_rvt l=20n nfin=3 asej=3e-15 adej=1.5e-15 psej=3e-07 pdej=3e-08  ; leg",
    "Nb shared gate mid vss nmos_rvt l=20n nfin=3 asej=1.5e-15 adej=3e-15 psej=3e-08 pdej=3e-07",
    "Nsw out vdd shared vss nmos_rvt l=20n nfin=2 asej=2e-15 adej=2e-15 psej=2e-07 pdej=2e-07",
    "Nkeep shared gate vss vss nmos_rvt l=20n nfin=1 asej=9e-16 adej=9e-16 psej=9e-08 pdej=9e-08",
    "Cw_mid mid vss {cwire*cfac}",
    ".ends leg",
]


def words_of(lines, prefix):
    return [line.split() for line in lines if line.split()[0].startswith(prefix)]


def parameter(words, key):
    return float(next(word for word in words if word.startswith(key + "=")).split("=")[1])


def test_split_gives_one_fin_devices_with_their_share_of_junction():
    print("three-fin stack and two-fin switch split into fins")
    split = matching.split_fins(STACK)
    assert transistor_count(split) == 3 + 3 + 2 + 1
    lower = words_of(split, "Na_u")
    assert len(lower) == 3
    assert sorted(words[1] for words in lower) == ["mid_u0", "mid_u1", "mid_u2"]
    for words in lower:
        assert "nfin=1" in words
        assert parameter(words, "asej") == pytest.approx(1e-15)
        assert parameter(words, "psej") == pytest.approx(1e-07)
    switches = words_of(split, "Nsw_u")
    assert len(switches) == 2
    assert all(words[3] == "shared" and words[1] == "out" for words in switches)
    assert parameter(switches[0], "adej") == pytest.approx(1e-15)
    assert len(words_of(split, "Cw_mid_u")) == 3
    assert words_of(split, "Nkeep")[0][-1] == "pdej=9e-08"


def test_split_refuses_a_device_without_one_fin_count():
    print("a transistor without nfin and one with nfin and m")
    with pytest.raises(spice.SpiceError):
        matching.split_fins(STACK[:1] + ["Nx a b c d nmos_rvt l=20n"] + STACK[-1:])
    with pytest.raises(spice.SpiceError):
        matching.split_fins(STACK[:1] + ["Nx a b c d nmos_rvt l=20n nfin=2 m=2"] + STACK[-1:])


def test_seeds_draw_the_pump_first_and_leave_the_drawn_copy_bare():
    print("seeded copies of the drawn pump and detector")
    text = (ROOT / "cells/cp.sp").read_text() + "\n" + (ROOT / "cells/pfd.sp").read_text()
    copies, counts = matching.seeded_cells(text, ("cp", "pfd"), seeds=2)
    alone, _ = matching.seeded_cells(text, ("cp",), seeds=2)
    assert len(copies) == 3
    assert counts[0] > 400 and counts[1] > 100
    assert not any("delvtrand" in line for line in copies[0][0] + copies[0][1])
    assert copies[1][0] == alone[1][0]
    assert copies[1][0] != copies[2][0]
    offsets = [float(line.split("delvtrand=")[1]) for line in copies[1][0] if "delvtrand" in line]
    assert len(offsets) == counts[0]
    assert 0.010 < np.std(offsets) < 0.020


def currents(ratios, matches, charges_fc):
    """Idle, up, down and window charge of copies with the given ratio, match and net charge."""
    ratios, matches = np.asarray(ratios, dtype=float), np.asarray(matches, dtype=float)
    mean = ratios * ICTL_A
    up = mean * (1 + matches / 2)
    down = -mean * (1 - matches / 2)
    idle = np.full(ratios.size, IDLE_A)
    rest = IDLE_A * (matching.PERIOD_S - matching.WINDOW_S)
    window = np.asarray(charges_fc, dtype=float) * 1e-15 - rest
    return idle, up + idle, down + idle, window


def test_known_spread_gives_its_figures():
    print("drawn copy and four seeds with known ratios, matches and charges")
    found = matching.figures(*currents([1.0, 0.8, 1.1, 1.3, 0.9], [0.0, 0.02, -0.04, 0.01, 0.0],
                                       [0.01, 0.1, -0.3, 0.2, 0.0]), ICTL_A)
    assert found["matching_seeds"] == 4
    assert found["pump_ratio_drawn"] == pytest.approx(1.0, rel=1e-9)
    ratios = np.array([0.8, 1.1, 1.3, 0.9])
    assert found["pump_ratio_sigma_pct"] == pytest.approx(100 * ratios.std(ddof=1) / ratios.mean())
    assert (found["pump_ratio_low"], found["pump_ratio_low_seed"]) == (pytest.approx(0.8), 1)
    assert (found["pump_ratio_high"], found["pump_ratio_high_seed"]) == (pytest.approx(1.3), 3)
    assert found["pump_ratio_worst_seed"] == 3
    assert found["updown_match_worst_pct"] == pytest.approx(-4.0)
    assert found["updown_match_worst_seed"] == 2
    assert found["zero_error_charge_drawn_fc"] == pytest.approx(0.01, abs=1e-9)
    assert found["zero_error_charge_worst_fc"] == pytest.approx(-0.3, abs=1e-9)
    assert found["zero_error_charge_worst_seed"] == 2
    assert found["zero_error_charge_sigma_fc"] == pytest.approx(np.std([0.1, -0.3, 0.2, 0.0],
                                                                       ddof=1))


def test_ratio_is_over_ictl_and_idle_is_taken_off():
    print("twice I_ctl halves the ratio, and the idle current is not pump current")
    idle, up, down, window = currents([1.0, 1.0, 1.2], [0, 0, 0], [0, 0, 0])
    found = matching.figures(idle, up, down, window, 2 * ICTL_A)
    assert found["pump_ratio_drawn"] == pytest.approx(0.5, rel=1e-6)
    found = matching.figures(idle + 1e-6, up + 1e-6, down + 1e-6, window, ICTL_A)
    assert found["pump_ratio_high"] == pytest.approx(1.2, rel=1e-6)
    assert found["zero_error_charge_drawn_fc"] == pytest.approx(
        1e-6 * (matching.PERIOD_S - matching.WINDOW_S) * 1e15, rel=1e-6)


@pytest.mark.parametrize("order", [(0.7, 1.35), (1.35, 0.7)])
def test_worst_seed_in_both_orders(order):
    print(f"seeds at {order} of the drawn ratio")
    found = matching.figures(*currents([1.0, *order, 1.0], [0.0, 0.03, -0.05, 0.0],
                                       [0.0, *order[::-1], 0.0]), ICTL_A)
    worst = 1 + order.index(0.7)
    assert found["pump_ratio_worst_seed"] == worst
    assert found["pump_ratio_worst"] == pytest.approx(0.7)
    assert found["pump_ratio_low_seed"] == worst
    assert found["zero_error_charge_worst_seed"] == 1 + order[::-1].index(1.35)
    assert found["updown_match_worst_seed"] == 2


def test_swapped_currents_fail():
    print("up and down swapped on one seed")
    idle, up, down, window = currents([1.0, 1.0, 1.0], [0, 0, 0], [0, 0, 0])
    up[2], down[2] = down[2], up[2]
    with pytest.raises(WaveError):
        matching.figures(idle, up, down, window, ICTL_A)


@pytest.mark.parametrize("damage", ["nan", "short", "one seed", "ictl"])
def test_garbled_input_fails(damage):
    print(f"garbled input: {damage}")
    idle, up, down, window = currents([1.0, 1.1, 0.9], [0, 0, 0], [0, 0, 0])
    ictl = ICTL_A
    if damage == "nan":
        window[1] = np.nan
    elif damage == "short":
        up = up[:2]
    elif damage == "one seed":
        idle, up, down, window = idle[:2], up[:2], down[:2], window[:2]
    else:
        ictl = 0.0
    with pytest.raises(WaveError):
        matching.figures(idle, up, down, window, ictl)


def test_log_reader_needs_every_copy():
    print("a log that lacks one copy's charge")
    names = [f"{kind}_{k}" for kind in ("idle", "up", "down", "charge") for k in range(3)]
    log = "\n".join(f"{name} = {i}e-6" for i, name in enumerate(names))
    idle, up, down, charge = matching.read_log(log, 3)
    assert list(charge) == pytest.approx([9e-6, 10e-6, 11e-6])
    with pytest.raises(spice.SpiceError):
        matching.read_log(log.replace("charge_2 = 11e-6", ""), 3)


def test_decks_hold_every_copy_and_one_run():
    print("current deck sources the charge deck, and each copy has its lines")
    stack = matching.split_fins(STACK)
    copies = [[with_mismatch(stack, f"leg_{k}", []),
               with_mismatch(stack, f"det_{k}", [])] for k in range(3)]
    currents_text = matching.current_deck("h.spice", "n.spice", copies, 0.42)
    charge_text = matching.charge_deck("h.spice", "n.spice", copies, 0.42)
    assert currents_text.count("op\n") == 3
    assert re.search(r"^\.options klu rshunt=\S+ noopiter$", currents_text, re.M)
    assert f"source {matching.CHARGE_FILE}" in currents_text
    assert currents_text.index(f"source {matching.CHARGE_FILE}") < currents_text.index(spice.DONE)
    assert all(f"echo \"{side}_{k} = " in currents_text for side in ("idle", "up", "down")
               for k in range(3))
    assert all(f"meas tran charge_{k} integ i(vout{k}) from=0 to=" in charge_text
               for k in range(3))
    assert "Xpfd2 ref2 fb2 up2 upb2 dn2 dnb2 vdd 0 det_2" in charge_text
    assert ".ic v(xpfd0.qu)=0" in charge_text
    assert "Vvctl vctl 0 0.420000" in charge_text
