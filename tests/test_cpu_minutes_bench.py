"""CPU minutes that a bench prints."""

import resource
import subprocess
import sys
import time
from types import SimpleNamespace

import pytest

from weft import spice


def fake(own, children):
    def usage(who):
        return {resource.RUSAGE_SELF: own, resource.RUSAGE_CHILDREN: children}[who]
    return usage


def test_sums_user_and_system_of_self_and_children():
    print("known user and system seconds of the bench and its children")
    own = SimpleNamespace(ru_utime=30.0, ru_stime=6.0)
    children = SimpleNamespace(ru_utime=90.0, ru_stime=24.0)
    assert spice.cpu_minutes(fake(own, children)) == pytest.approx(2.5)
    assert spice.cpu_minutes(fake(children, own)) == pytest.approx(2.5)
    assert spice.cpu_minutes(fake(own, SimpleNamespace(ru_utime=0.0, ru_stime=0.0))) == \
        pytest.approx(0.6)


@pytest.mark.parametrize("bad", [None, SimpleNamespace(ru_utime=1.0),
                                 SimpleNamespace(ru_utime=-1.0, ru_stime=0.0),
                                 SimpleNamespace(ru_utime="1", ru_stime=0.0)])
def test_missing_or_garbled_usage_fails(bad):
    print(f"usage {bad!r} fails")
    good = SimpleNamespace(ru_utime=1.0, ru_stime=1.0)
    with pytest.raises(spice.SpiceError):
        spice.cpu_minutes(fake(good, bad))
    with pytest.raises(spice.SpiceError):
        spice.cpu_minutes(fake(bad, good))


def test_counts_a_finished_child():
    print("a child that burns about a second of CPU")
    before = spice.cpu_minutes()
    subprocess.run([sys.executable, "-c",
                    "import time\nend = time.process_time() + 1.0\n"
                    "while time.process_time() < end: pass"], check=True)
    added = 60 * (spice.cpu_minutes() - before)
    assert 0.9 < added < 1.6


def test_counts_own_work():
    print("about half a second of the bench's own CPU")
    before = spice.cpu_minutes()
    end = time.process_time() + 0.5
    while time.process_time() < end:
        pass
    added = 60 * (spice.cpu_minutes() - before)
    assert 0.45 < added < 0.8
