"""DAC step measurement."""

import os
from pathlib import Path

import numpy as np
import pytest

from weft import dac, spice
from weft.wave import WaveError

MODELS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "asap7/models/ngspice/7nm_TT.pm"
LSB_A = 20e-9
BASE_A = 15e-6

# A DAC of one behavioural current source, weighted by its code lines
BEHAVIOURAL = """.subckt dac code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 vbp vctl vdd vss
Bout vdd vctl I = 1e-6 + 20e-9*(v(code0) + 2*v(code1) + 4*v(code2) + 8*v(code3) + 16*v(code4) + 32*v(code5) + 64*v(code6) + 128*v(code7) + 256*v(code8) + 512*v(code9))/0.7
.ends dac
"""


def staircase():
    return BASE_A + LSB_A * np.arange(dac.CODES, dtype=float)


def write_sweep(path, codes, currents, lines=None):
    """A wrdata file as the sweep deck writes it: vdd, the code lines, then one current a copy."""
    codes = np.asarray(codes)
    currents = np.atleast_2d(currents)
    if lines is None:
        lines = 0.7 * ((codes[:, None] >> np.arange(dac.BITS)) & 1)
    vectors = [np.full(codes.size, 0.7)] + list(np.asarray(lines, dtype=float).T) + list(currents)
    columns = []
    for vector in vectors:
        columns += [codes.astype(float), vector]
    np.savetxt(path, np.column_stack(columns))
    return path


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


def test_sweep_file_is_read_per_copy(tmp_path):
    print("two copies come back as two rows over every code")
    codes = np.arange(dac.CODES)
    currents = np.vstack([staircase(), 2 * staircase()])
    path = write_sweep(tmp_path / "sweep.txt", codes, currents)
    assert np.allclose(dac.read_sweep(path, 2), currents)


def test_stale_code_line_fails(tmp_path):
    print("a sweep whose code0 line stayed low at code 7 is refused")
    codes = np.arange(dac.CODES)
    lines = 0.7 * ((codes[:, None] >> np.arange(dac.BITS)) & 1)
    lines[7, 0] = 0.0
    path = write_sweep(tmp_path / "sweep.txt", codes, staircase(), lines)
    with pytest.raises(WaveError, match="code 7"):
        dac.read_sweep(path, 1)


def test_missing_code_fails(tmp_path):
    print("a sweep that lacks code 700 is refused")
    codes = np.array([code for code in range(dac.CODES) if code != 700])
    path = write_sweep(tmp_path / "sweep.txt", codes, staircase()[codes])
    with pytest.raises(WaveError, match="missing \\[700\\]"):
        dac.read_sweep(path, 1)


def test_repeated_code_fails(tmp_path):
    print("a sweep with code 5 twice and no code 6 is refused")
    codes = np.arange(dac.CODES)
    codes[6] = 5
    path = write_sweep(tmp_path / "sweep.txt", codes, staircase())
    with pytest.raises(WaveError):
        dac.read_sweep(path, 1)


def test_garbled_sweep_fails(tmp_path):
    print("a sweep file with a word in it, a wrong column count or no file is refused")
    path = write_sweep(tmp_path / "sweep.txt", np.arange(dac.CODES), staircase())
    lines = path.read_text().splitlines()
    lines[10] = lines[10].replace(lines[10].split()[-1], "nan?")
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join(lines) + "\n")
    with pytest.raises(WaveError):
        dac.read_sweep(garbled, 1)
    with pytest.raises(WaveError):
        dac.read_sweep(path, 2)
    with pytest.raises(WaveError):
        dac.read_sweep(tmp_path / "absent.txt", 1)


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


@pytest.mark.skipif(not MODELS.is_file(), reason="the kit's model cards are not installed")
def test_code_lines_drive_each_code(tmp_path):
    print("sweep a behavioural DAC over every code in ngspice and read each one back")
    header = tmp_path / "header.sp"
    header.write_text(f"* tt\n.include {MODELS}\n.temp 25\n.param vdd=0.7\n"
                      ".param rfac=1.0\n.param cfac=1.0\n.param cwire=1.5e-16\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(BEHAVIOURAL)
    cells = [dac.with_mismatch(dac.subcircuit(BEHAVIOURAL, "dac"), "dac_nominal", [])]
    folder = spice.prepare(tmp_path / "run")
    deck = dac.sweep_deck(header, netlist, cells, 0.4, 0.48, folder / "sweep.sp")
    spice.run(deck, folder)
    found = dac.read_sweep(folder / dac.SWEEP_FILE, 1)[0]
    assert np.allclose(np.diff(found), 20e-9, rtol=1e-6, atol=0)
    assert np.allclose(found, 1e-6 + 20e-9 * np.arange(dac.CODES), rtol=0, atol=1e-9)
