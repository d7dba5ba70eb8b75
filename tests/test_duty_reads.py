"""Duty bench reads"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in (ROOT / "benches", ROOT / "model"):
    sys.path.insert(0, str(folder))
import duty  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402

PERIOD = duty.PERIOD


def sine(offset, phase=0.3, amplitude=0.56, periods=7.0, steps=50, period=PERIOD, common=2.35):
    """Lines whose difference is a sine with an offset (V), sampled at steps a period."""
    t = np.arange(0, periods * period, period / steps)
    difference = amplitude * np.sin(2 * np.pi * t / period + phase) + offset
    return t, common + difference / 2, common - difference / 2


def sine_duty(offset, amplitude=0.56):
    return 100 * (0.5 + np.arcsin(offset / amplitude) / np.pi)


# Read duty, mean and line means over one whole period, from either kind of crossing
@pytest.mark.parametrize("offset", [-0.02, 0.0, 0.0073])
@pytest.mark.parametrize("begin", [0.9, 1.2, 1.45, 1.7])
def test_period_read_of_a_sine(offset, begin):
    print(f"sine with {offset * 1e3:+.1f} mV, read from {begin} periods")
    t, positive, negative = sine(offset)
    duty_pct, mean_mv, lines = duty.period_read(t, positive, negative, begin * PERIOD, (begin + 1.55) * PERIOD)
    assert mean_mv == pytest.approx(offset * 1e3, abs=0.02)
    assert duty_pct == pytest.approx(sine_duty(offset), abs=0.01)
    assert lines == pytest.approx([2.35 + offset / 2, 2.35 - offset / 2], abs=2e-5)


# Read a period whose last crossing lies a step before the end of the data
def test_period_read_at_the_end_of_the_data():
    print("sine read up to the last time point")
    # The falling crossing near 1.45 periods starts a period that ends 0.03 periods before the data
    t, positive, negative = sine(0.004, periods=2.5)
    for begin in np.linspace(1.4, 1.44, 11):
        duty_pct, mean_mv, _ = duty.period_read(t, positive, negative, begin * PERIOD, t[-1])
        assert mean_mv == pytest.approx(4.0, abs=0.02)


# Average every whole period of a window for the check run
def test_periods_read_of_a_sine():
    print("sine read over three periods")
    t, positive, negative = sine(-0.011)
    duty_pct, mean_mv, lines = duty.periods_read(t, positive, negative, 1.3 * PERIOD, 4.4 * PERIOD)
    assert mean_mv == pytest.approx(-11.0, abs=0.02)
    assert duty_pct == pytest.approx(sine_duty(-0.011), abs=0.01)


# Refuse a period off the target and a window without a whole period
def test_period_read_rejects_bad_windows():
    print("planted: a period 3% long, and a window of half a period")
    t, positive, negative = sine(0.0, period=1.03 * PERIOD)
    with pytest.raises(MeasurementError, match="off"):
        duty.period_read(t, positive, negative, PERIOD, 2.6 * PERIOD)
    t, positive, negative = sine(0.0)
    with pytest.raises(MeasurementError, match="no whole period"):
        duty.period_read(t, positive, negative, PERIOD, 1.5 * PERIOD)


# Read every buffer and refuse a collapsed swing
def test_read_buffers_checks_the_swing():
    print("ten buffers, then one with 20 mV of swing")
    t, positive, negative = sine(0.002)
    data = {"time": t}
    for k in range(duty.BUFFERS):
        data[f"v(bp{k})"], data[f"v(bn{k})"] = positive, negative
    reading = duty.read_buffers(data, PERIOD, 2.6 * PERIOD, False)
    assert reading["mean"] == pytest.approx([2.0] * duty.BUFFERS, abs=0.02)
    assert reading["swing"] == pytest.approx([0.56] * duty.BUFFERS, abs=0.01)
    _, small_p, small_n = sine(0.002, amplitude=0.04)
    data["v(bp3)"], data["v(bn3)"] = small_p, small_n
    with pytest.raises(MeasurementError, match="buffer 3 swings"):
        duty.read_buffers(data, PERIOD, 2.6 * PERIOD, False)


# Take the buffers' nodes from a run's printed initial solution
def test_initial_solution_reads_the_log():
    log = "\n".join(["Initial Transient Solution", "--------------------------", "", "Node   Voltage",
                     "----   -------", "vbn    1.50566", "xosc.xbuf0.dac   1.82226", "xosc.xbuf0.signa  2.5",
                     "xosc.xring.x1.t   0.5", "", "Source  Current", "vdda#branch  -0.02"])
    assert duty.initial_solution(log, "xosc.xbuf") == {"xosc.xbuf0.dac": 1.82226, "xosc.xbuf0.signa": 2.5}
    assert duty.initial_solution(log, "vbn") == {"vbn": 1.50566}
    with pytest.raises(duty.SimulationError):
        duty.initial_solution("no solution here", "vbn")
