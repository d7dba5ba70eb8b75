"""Code drives and period reads of the ring-load check"""
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import ringload  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

PERIOD = 315e-12
RELEASE = 80e-12


def write_ring(path, period, stop, steps=100):
    """A table of op0 and on0 swinging at one period from time zero."""
    t = np.arange(0.0, stop, period / steps)
    phase = 2 * np.pi * t / period
    lines = ["time v(xosc.op0) v(xosc.on0)"]
    lines += [f"{a:.12e} {2.3 + 0.13 * np.sin(b):.9e} {2.3 - 0.13 * np.sin(b):.9e}" for a, b in zip(t, phase)]
    path.write_text("\n".join(lines) + "\n")
    return path


# Drive the trim bits of every buffer
@pytest.mark.parametrize("code, bits", [(0, [0, 0, 0, 0, 1]), (8, [0, 0, 0, 1, 1]), (-15, [1, 1, 1, 1, 0])])
def test_every_buffer_gets_the_code(code, bits):
    print(f"code {code:+d} on all ten buffers")
    text = ringload.code_drivers(code, 1.2)
    found = re.findall(r"(?m)^rt(\d)(\d) (codehigh|0) t\1\2 2000$", text)
    assert len(found) == ringload.BUFFERS * ringload.BITS
    for k in range(ringload.BUFFERS):
        levels = [level for buffer, _, level in found if int(buffer) == k]
        assert [1 if level == "codehigh" else 0 for level in levels] == bits
    assert len(re.findall(r"(?m)^ct\d\d t\d\d 0 2e-14$", text)) == ringload.BUFFERS * ringload.BITS


def test_trim_nets_follow_the_ring_loads_order():
    print("trim nets, buffer 0 first")
    nets = ringload.trim_nets()
    assert nets[:5] == ["t00", "t01", "t02", "t03", "t04"]
    assert nets[-1] == "t94"
    assert len(nets) == 50


# Read the period
def test_period_of_a_settled_ring(tmp_path):
    print(f"a ring at {PERIOD * 1e12:g} ps, read over the last {ringload.MEASURE_PERIODS} periods")
    table = write_ring(tmp_path / "ring.txt", PERIOD, RELEASE + 16 * PERIOD)
    assert ringload.period(table, RELEASE) == pytest.approx(PERIOD, rel=1e-5)


def test_period_follows_a_slower_ring(tmp_path):
    print("a ring 0.2% slower reads 0.2% longer")
    table = write_ring(tmp_path / "ring.txt", 1.002 * PERIOD, RELEASE + 16 * PERIOD)
    assert ringload.period(table, RELEASE) / PERIOD - 1 == pytest.approx(0.002, abs=1e-5)


def test_too_few_periods_fail(tmp_path):
    print("a run with six periods fails")
    table = write_ring(tmp_path / "ring.txt", PERIOD, 6.5 * PERIOD)
    with pytest.raises(MeasurementError, match="whole periods"):
        ringload.period(table, RELEASE)


def test_a_read_before_the_ring_settles_fails(tmp_path):
    print("a run whose last eight periods start three periods after the release fails")
    table = write_ring(tmp_path / "ring.txt", PERIOD, RELEASE + 11.5 * PERIOD)
    with pytest.raises(MeasurementError, match="periods after the release"):
        ringload.period(table, RELEASE)
