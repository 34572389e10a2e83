"""DAC step measurement."""

import numpy as np
import pytest

from pathlib import Path

from weft import dac, decks, spice
from weft.flop import subcircuit, transistor_count
from weft.spice import SpiceError
from weft.wave import WaveError

LSB_A = 20e-9
BASE_A = 15e-6


ROOT = Path(__file__).resolve().parent.parent


def staircase():
    return BASE_A + LSB_A * np.arange(dac.CODES, dtype=float)


def test_step_and_reversal_on_a_known_staircase():
    print("one seed with a 1.5 LSB step at code 512 and a 0.3 LSB reversal at code 100")
    nominal = staircase()
    seed = nominal.copy()
    seed[512:] += 0.5 * LSB_A
    seed[100:] -= 1.3 * LSB_A
    found = dac.figures(seed[None, :], nominal)
    assert found["max_step_lsb"] == pytest.approx(1.5, abs=1e-9)
    assert found["max_reversal_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["worst_code"] == 512
    assert found["reversal_code"] == 100
    assert found["seeds"] == 1
    assert found["lsb_na"] == pytest.approx(20.0, rel=1e-9)


def test_monotonic_seed_has_no_reversal():
    print("a seed equal to the staircase gives one LSB and no reversal")
    nominal = staircase()
    found = dac.figures(nominal[None, :], nominal)
    assert found["max_step_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert found["max_reversal_lsb"] == 0.0


def test_steps_are_in_the_drawn_dac_lsb():
    print("a seed with twice the drawn slope steps by two LSB")
    nominal = staircase()
    found = dac.figures((2 * nominal)[None, :], nominal)
    assert found["max_step_lsb"] == pytest.approx(2.0, abs=1e-9)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_seed_in_both_orders(order):
    print(f"two seeds with steps of 2.0 and 1.5 LSB in order {order}")
    nominal = staircase()
    seeds = [nominal.copy(), nominal.copy()]
    seeds[0][300:] += 1.0 * LSB_A
    seeds[1][700:] += 0.5 * LSB_A
    seeds[0][40:] -= 1.2 * LSB_A
    seeds[1][800:] -= 1.6 * LSB_A
    rows = np.array([seeds[i] for i in order])
    found = dac.figures(rows, nominal)
    assert found["max_step_lsb"] == pytest.approx(2.0, abs=1e-9)
    assert found["worst_seed"] == order.index(0) + 1
    assert found["worst_code"] == 300
    assert found["max_reversal_lsb"] == pytest.approx(0.6, abs=1e-9)
    assert found["reversal_seed"] == order.index(1) + 1
    assert found["reversal_code"] == 800


def test_falling_drawn_dac_fails():
    print("a drawn DAC whose current falls with the code has no LSB")
    with pytest.raises(WaveError):
        dac.lsb(staircase()[::-1])


def test_short_sweep_fails():
    print("a seed sweep without its last code is refused")
    nominal = staircase()
    with pytest.raises(WaveError):
        dac.figures(nominal[None, :-1], nominal)


def test_lock_voltages_are_read():
    print("read vctl and vbp from an ngspice op print")
    log = "v(vctl) = 4.052269e-01\nv(vbp) = 4.821997e-01\n"
    assert dac.read_lock(log) == pytest.approx((0.4052269, 0.4821997))


@pytest.mark.parametrize("log", ["v(vctl) = 4.05e-01\n", "v(vctl) = 0.4\nv(vbp) = abc\n",
                                 "v(vctl) = 7.5\nv(vbp) = 0.48\n"])
def test_missing_or_garbled_lock_print_fails(log):
    print(f"refuse the lock print {log!r}")
    with pytest.raises(spice.SpiceError):
        dac.read_lock(log)


# Cell of the bench's decode, one line a steer device and the base leg
CELL = (["* test cell", ".subckt dac " + " ".join(decks.CODE) + " vbp vctl vdd vss"]
        + [f"Nsteer{bit} vctl bitb{bit} src{bit} vdd pmos_rvt l=20n nfin=1" for bit in range(5)]
        + [f"Nsteer_cell{i} vctl unitb{i} cell{i} vdd pmos_rvt l=20n nfin=1" for i in range(1, 32)]
        + [f"Ndump{bit} vss vctl src{bit} vdd pmos_rvt l=20n nfin=1" for bit in range(5)]
        + [f"Ndump_cell{i} vss vctl cell{i} vdd pmos_rvt l=20n nfin=1" for i in range(1, 32)]
        + ["Nbase_b0 vctl vbp base_mid0 vdd pmos_rvt l=20n nfin=8", ".ends dac"])


def ideal_sources():
    """Base leg and sources of a DAC with exact binary and 32 LSB unary weights."""
    return BASE_A, LSB_A * np.array([2.0 ** bit for bit in range(5)] + [32.0] * 31)


def log_of(base, sources, gates=None):
    gates = np.zeros_like(sources) if gates is None else gates
    names = [f"vbase{i}#branch = {value:.9e}" for i, value in enumerate(base)]
    names += [f"vs{i}_{source}#branch = {value:.9e}" for i, row in enumerate(sources)
              for source, value in zip(dac.SOURCES, row)]
    names += [f"vd{i}_{source}#branch = {value:.9e}" for i, row in enumerate(gates)
              for source, value in zip(dac.SOURCES, row)]
    return "\n".join(names) + "\n"


def test_decode_follows_the_segments():
    print("code 460 steers binary bits 2 and 3 and unary cells 1 to 14")
    table = dac.decode([0, 31, 32, 460, 1023])
    assert table.sum(axis=1).tolist() == [0, 5, 1, 16, 36]
    assert table[3, :5].tolist() == [0, 0, 1, 1, 0]
    assert table[3, 5:].tolist() == [1] * 14 + [0] * 17


def test_exact_sources_compose_a_staircase():
    print("exact weights give one LSB at every code and the full 1023 LSB span")
    base, sources = ideal_sources()
    currents = dac.compose([base], sources[None, :], np.zeros((1, 36)))
    assert currents.shape == (1, dac.CODES)
    assert np.allclose(currents[0], staircase(), rtol=0, atol=1e-15)
    found = dac.figures(currents, currents[0])
    assert found["max_step_lsb"] == pytest.approx(1.0, abs=1e-9)
    assert found["max_reversal_lsb"] == 0.0


def test_known_source_errors_give_known_step_and_reversal():
    print("unary cell 12 at 33.5 LSB and cell 5 at 30.7 LSB step by 2.5 at 384 and -0.3 at 160")
    base, sources = ideal_sources()
    seed = sources.copy()
    seed[dac.SOURCES.index("cell12")] += 1.5 * LSB_A
    seed[dac.SOURCES.index("cell5")] -= 1.3 * LSB_A
    currents = dac.compose([base, base], np.vstack([sources, seed]), np.zeros((2, 36)))
    found = dac.figures(currents[1:], currents[0])
    assert found["max_step_lsb"] == pytest.approx(2.5, abs=1e-9)
    assert found["worst_code"] == 384
    assert found["max_reversal_lsb"] == pytest.approx(0.3, abs=1e-9)
    assert found["reversal_code"] == 160


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_composed_worst_seed_in_both_orders(order):
    print(f"bit 4 at 17 LSB against cell 20 at 34 LSB, in order {order}")
    base, sources = ideal_sources()
    seeds = [sources.copy(), sources.copy()]
    seeds[0][dac.SOURCES.index("bit4")] += 1.0 * LSB_A
    seeds[1][dac.SOURCES.index("cell20")] += 2.0 * LSB_A
    rows = np.vstack([sources] + [seeds[i] for i in order])
    currents = dac.compose([base] * 3, rows, np.zeros((3, 36)))
    found = dac.figures(currents[1:], currents[0])
    assert found["max_step_lsb"] == pytest.approx(3.0, abs=1e-9)
    assert found["worst_seed"] == order.index(1) + 1
    assert found["worst_code"] == 640
    assert found["max_reversal_lsb"] == pytest.approx(0.0, abs=1e-9)


def test_dumped_currents_count_while_dumped():
    print("every source takes 40 pA from vctl while dumped: 1.44 nA at code 0, none at 1023")
    base, sources = ideal_sources()
    dumped = np.full((1, 36), -40e-12)
    currents = dac.compose([base], sources[None, :], dumped)[0]
    assert currents[0] == pytest.approx(base - 36 * 40e-12, abs=1e-15)
    assert currents[-1] == pytest.approx(base + sources.sum(), abs=1e-15)
    assert currents[32] - currents[31] == pytest.approx(LSB_A - 4 * 40e-12, abs=1e-15)


def test_missing_source_current_fails():
    print("a table with 35 sources or a non-finite one is refused")
    base, sources = ideal_sources()
    dumped = np.zeros((1, 36))
    with pytest.raises(WaveError):
        dac.compose([base], sources[None, :-1], dumped)
    with pytest.raises(WaveError):
        dac.compose([base], sources[None, :], dumped[:, :-1])
    sources[3] = np.nan
    with pytest.raises(WaveError):
        dac.compose([base], sources[None, :], dumped)


def test_source_currents_are_read_with_the_shunt_added_back():
    print("read two copies, add each dump gate to its steer and vctl/rshunt for each port")
    base, sources = ideal_sources()
    rows = np.vstack([sources, 2 * sources])
    gates = np.full_like(rows, -25e-12)
    found_base, found = dac.read_sources(log_of([base, 2 * base], rows, gates), 2, 0.4)
    assert np.allclose(found_base, [base, 2 * base], rtol=1e-8)
    assert np.allclose(found, rows - 25e-12 + 0.8 / dac.RSHUNT, rtol=1e-8, atol=0)
    assert found[0, 0] - sources[0] == pytest.approx(55e-12, rel=1e-6)


def test_missing_or_garbled_source_print_fails():
    print("a log without one source, with a word for a current or with nan is refused")
    base, sources = ideal_sources()
    log = log_of([base], sources[None, :])
    lines = log.splitlines()
    for name in ("vs0_cell17#branch", "vd0_bit2#branch"):
        missing = "\n".join(line for line in lines if not line.startswith(name))
        with pytest.raises(spice.SpiceError, match=name):
            dac.read_sources(missing, 1, 0.4)
    garbled = log.replace(lines[4].split("=")[1], " abc")
    with pytest.raises(spice.SpiceError):
        dac.read_sources(garbled, 1, 0.4)
    with pytest.raises(spice.SpiceError):
        dac.read_sources(log.replace(lines[2].split("=")[1], " nan"), 1, 0.4)
    with pytest.raises(spice.SpiceError):
        dac.read_sources(log, 2, 0.4)


def test_sense_deck_prints_once(tmp_path):
    print("two sensed copies are printed by one statement for every vector")
    cell = dac.sensed(dac.subcircuit("\n".join(CELL), "dac"), "dac_sensed")
    path = dac.sense_deck("header.sp", "cells.sp", [cell, cell], 0.4, 0.48, 1023,
                          tmp_path / "sense.sp")
    prints = [line for line in path.read_text().splitlines() if line.startswith("print")]
    assert prints == ["print all"]


def test_steer_drains_become_ports():
    print("each of the 36 steer drains and dump gates becomes its own port, in decode order")
    found = dac.sensed(dac.subcircuit("\n".join(CELL), "dac"), "dac_sensed")
    ports = found[0].split()
    assert ports[1] == "dac_sensed"
    assert ports[-72:] == ([f"sense_{source}" for source in dac.SOURCES]
                           + [f"gate_{source}" for source in dac.SOURCES])
    assert found[6].split()[:2] == ["Nsteer_cell1", "sense_cell1"]
    assert found[42].split()[:4] == ["Ndump_cell1", "vss", "gate_cell1", "cell1"]
    assert found[-2].split()[1] == "vctl"


@pytest.mark.parametrize("edit", [("Nsteer_cell31 ", "Nkeep_cell31 "),
                                  ("Nsteer3 vctl", "Nsteer3 out"),
                                  ("Ndump4 vss vctl", "Ndump4 vss out"),
                                  ("Ndump_cell9 ", "Nspare_cell9 "),
                                  ("Nsteer_cell2 ", "Nsteer_cell32 ")])
def test_cell_off_the_decode_fails(edit):
    print(f"refuse a cell edited {edit}")
    text = "\n".join(CELL).replace(*edit)
    with pytest.raises(spice.SpiceError):
        dac.sensed(dac.subcircuit(text, "dac"), "dac_sensed")


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_spot_error_finds_the_worst_copy(order):
    print(f"spot errors of 0.05 and 0.2 LSB in order {order}")
    composed = np.full((2, 3), 10e-6)
    errors = [np.array([0.0, 0.05, 0.0]), np.array([0.0, 0.0, -0.2])]
    measured = composed + LSB_A * np.vstack([errors[i] for i in order])
    error, copy, column = dac.spot_error(measured, composed, LSB_A)
    assert error == pytest.approx(0.2, rel=1e-6)
    assert copy == order.index(1)
    assert column == 2


def test_spot_error_refuses_missing_spots():
    print("a spot table of the wrong shape or with nan is refused")
    composed = np.full((2, 3), 10e-6)
    with pytest.raises(WaveError):
        dac.spot_error(composed[:, :2], composed, LSB_A)
    measured = composed.copy()
    measured[1, 1] = np.nan
    with pytest.raises(WaveError):
        dac.spot_error(measured, composed, LSB_A)


def test_spot_currents_are_read():
    print("read two spot currents and refuse a missing one")
    log = "i(vsense0) = 1.5e-05\ni(vsense1) = 1.6e-05\n"
    assert np.allclose(dac.read_spot(log, 2), [15e-6, 16e-6])
    with pytest.raises(spice.SpiceError):
        dac.read_spot(log, 3)


def test_unfold_gives_each_stack_its_own_middle_node():
    lines = [".subckt src vbp out vdd",
             "Na mid vbp vdd vdd pmos_rvt l=20n nfin=1 m=3  ; three stacks",
             "Nb out vbp mid vdd pmos_rvt l=20n nfin=1 m=3",
             "Nc out vbp vdd vdd pmos_rvt l=20n nfin=2",
             "Cw_mid mid 0 {3*cwire*cfac}",
             "Cw_out out 0 {cwire*cfac}",
             ".ends src"]
    out = dac.unfold(lines)
    devices = [line.split() for line in out if line.startswith("N")]
    assert [words[0] for words in devices] == ["Na_u0", "Na_u1", "Na_u2", "Nb_u0", "Nb_u1",
                                               "Nb_u2", "Nc"]
    assert [words[1] for words in devices[:3]] == ["mid_u0", "mid_u1", "mid_u2"]
    assert [words[3] for words in devices[3:6]] == ["mid_u0", "mid_u1", "mid_u2"]
    assert all(words[1] == "out" for words in devices[3:])
    assert not any("m=" in line for line in out)
    caps = [line.split() for line in out if line.startswith("Cw_mid")]
    assert [words[1] for words in caps] == ["mid_u0", "mid_u1", "mid_u2"]
    assert all(words[3] == "{(3*cwire*cfac)/3}" for words in caps)
    assert "Cw_out out 0 {cwire*cfac}" in out


def test_unfold_keeps_shared_and_port_nodes():
    # vctl is a port and src is shared with a single device, so neither is copied
    lines = [".subckt s vbp vctl vdd",
             "Na src vbp vdd vdd pmos_rvt l=20n nfin=1 m=2",
             "Nsteer vctl 0 src vdd pmos_rvt l=20n nfin=1",
             "Nb vctl vbp vdd vdd pmos_rvt l=20n nfin=1 m=2",
             ".ends s"]
    out = dac.unfold(lines)
    assert "Na_u0 src vbp vdd vdd pmos_rvt l=20n nfin=1" in out
    assert "Nb_u1 vctl vbp vdd vdd pmos_rvt l=20n nfin=1" in out


def test_unfold_refuses_bad_multipliers():
    with pytest.raises(SpiceError):
        dac.unfold([".subckt s a", "Na a b c d pmos_rvt nfin=1 m=0", ".ends s"])
    with pytest.raises(SpiceError):
        dac.unfold([".subckt s a", "Na a b c d pmos_rvt nfin=1 m=2 m=3", ".ends s"])


def test_cell_unfolds_to_its_drawn_devices():
    text = (ROOT / "cells" / "dac.sp").read_text()
    cell = dac.unfold(subcircuit(text, "dac"))
    assert transistor_count(cell) == 398
    mids = [line.split()[1] for line in cell if line.startswith("Ncell9_a0_u")]
    assert mids == ["cell9_mid0_u0", "cell9_mid0_u1", "cell9_mid0_u2"]


def test_deck_lines_steer_the_decoded_sources():
    print("for every code, the DAC lines held low are the sources that the decode steers")
    table = dac.decode(np.arange(dac.CODES))
    for code in range(dac.CODES):
        levels = decks.code_bits(code)
        assert list(levels) == decks.CODE
        assert [1 - levels[line] for line in decks.CODE] == [int(on) for on in table[code]], code
    assert dac.code_sources(32)[5] == "Vunitb1 unitb1 0 {vdd*0}"
    assert dac.code_sources(31)[:6] == ([f"Vbitb{bit} bitb{bit} 0 {{vdd*0}}" for bit in range(5)]
                                        + ["Vunitb1 unitb1 0 {vdd*1}"])
    for code in (-1, 1024):
        with pytest.raises(ValueError):
            decks.code_bits(code)


def test_drawn_cell_takes_the_deck_lines():
    print("the drawn cell's ports start with the DAC lines, each on its own steer gate")
    cell = subcircuit((ROOT / "cells" / "dac.sp").read_text(), "dac")
    assert cell[0].split()[2:] == decks.CODE + ["vbp", "vctl", "vdd", "vss"]
    gates = {line.split()[0]: line.split()[2] for line in cell if line.startswith("Nsteer")}
    assert gates == {**{f"Nsteer{bit}": f"bitb{bit}" for bit in range(5)},
                     **{f"Nsteer_cell{i}": f"unitb{i}" for i in range(1, 32)}}
    assert transistor_count(cell) == 208


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_largest_step_within_the_codes_in_both_orders(order):
    print(f"steps of 3 LSB into code 500 and 2 LSB into 959 inside, 10 LSB into 64 and 960 "
          f"outside, seeds in order {order}")
    nominal = staircase()
    seeds = [nominal.copy(), nominal.copy()]
    seeds[0][500:] += 2.0 * LSB_A
    seeds[0][64:] += 9.0 * LSB_A
    seeds[1][959:] += 1.0 * LSB_A
    seeds[1][960:] += 9.0 * LSB_A
    rows = np.array([seeds[i] for i in order])
    step, seed, code = dac.largest_step(rows, nominal, 64, 959)
    assert step == pytest.approx(3.0, abs=1e-9)
    assert seed == order.index(0) + 1
    assert code == 500
    step, seed, code = dac.largest_step(rows, nominal, 900, 959)
    assert (step, seed, code) == (pytest.approx(2.0, abs=1e-9), order.index(1) + 1, 959)


@pytest.mark.parametrize("low, high", [(959, 64), (64, 64), (-1, 959), (64, 1024)])
def test_largest_step_outside_the_codes_fails(low, high):
    nominal = staircase()
    with pytest.raises(WaveError):
        dac.largest_step(nominal[None, :], nominal, low, high)


def test_largest_step_of_a_garbled_sweep_fails():
    nominal = staircase()
    seed = nominal.copy()
    seed[300] = np.nan
    with pytest.raises(WaveError):
        dac.largest_step(seed[None, :], nominal, 64, 959)
    with pytest.raises(WaveError):
        dac.largest_step(nominal[None, :512], nominal, 64, 959)
