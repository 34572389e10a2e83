"""CPU minutes from bash's times."""

import pytest

from sim.cpu_minutes import cpu_minutes, seconds


def test_sums_shell_and_children():
    text = "0m1.500s 0m0.500s\n12m30.000s 1m30.000s\n"
    assert cpu_minutes(text) == pytest.approx(14 + 2 / 60)


def test_children_count_as_much_as_the_shell():
    assert cpu_minutes("0m0s 0m0s\n60m0s 0m0s\n") == pytest.approx(60)
    assert cpu_minutes("60m0s 0m0s\n0m0s 0m0s\n") == pytest.approx(60)


def test_field_seconds():
    assert seconds("2m3.5s") == pytest.approx(123.5)


@pytest.mark.parametrize("text", ["", "0m1s 0m1s\n", "0m1s 0m1s\n0m1s\n", "0m1s 0m1s\nabc 0m1s\n"])
def test_garbled_times_fail(text):
    with pytest.raises(ValueError):
        cpu_minutes(text)


def test_zero_time_fails():
    with pytest.raises(ValueError, match="no CPU time"):
        cpu_minutes("0m0.000s 0m0.000s\n0m0.000s 0m0.000s\n")
