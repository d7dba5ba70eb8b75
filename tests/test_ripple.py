"""Sampled ripple on synthetic waveforms"""
import numpy as np
import pytest

from pllmeasure import MeasurementError, sampled_ripple

PERIOD = 1 / 2.4e9


def trace(amplitude, offset=0.0, periods=40, points=200):
    t = np.linspace(0, periods * PERIOD, periods * points + 1)
    return t, offset + amplitude * np.sin(2 * np.pi * t / PERIOD)


def test_peak_of_a_sine_is_its_amplitude():
    t, v = trace(2e-4, offset=0.3)
    peak, _ = sampled_ripple(t, v, [10 * PERIOD, 20.25 * PERIOD], PERIOD)
    assert peak == pytest.approx(2e-4, rel=1e-3)


def test_instant_reads_the_phase_it_samples():
    t, v = trace(2e-4, offset=-0.012)
    _, at_zero = sampled_ripple(t, v, [10 * PERIOD, 20 * PERIOD], PERIOD)
    _, at_crest = sampled_ripple(t, v, [10.25 * PERIOD], PERIOD)
    assert at_zero == pytest.approx(0, abs=1e-7)
    assert at_crest == pytest.approx(2e-4, rel=1e-3)


def test_a_flat_trace_has_no_ripple():
    t = np.linspace(0, 10 * PERIOD, 1001)
    peak, at_instants = sampled_ripple(t, np.full(t.size, 0.5), [5 * PERIOD], PERIOD)
    assert peak == pytest.approx(0, abs=1e-12)
    assert at_instants == pytest.approx(0, abs=1e-12)


def test_a_drift_counts_as_ripple():
    t = np.linspace(0, 10 * PERIOD, 1001)
    peak, _ = sampled_ripple(t, 1e-3 * t / PERIOD, [6 * PERIOD], PERIOD, periods=2)
    assert peak == pytest.approx(1e-3, rel=1e-6)


def test_periods_outside_the_trace_are_refused():
    t, v = trace(2e-4, periods=4)
    with pytest.raises(MeasurementError):
        sampled_ripple(t, v, [1.5 * PERIOD], PERIOD)
    with pytest.raises(MeasurementError):
        sampled_ripple(t, v, [5 * PERIOD], PERIOD)


def test_garbled_input_is_refused():
    t, v = trace(2e-4)
    with pytest.raises(MeasurementError):
        sampled_ripple(t, v[:-1], [10 * PERIOD], PERIOD)
    with pytest.raises(MeasurementError):
        sampled_ripple(t, v, [], PERIOD)
    with pytest.raises(MeasurementError):
        sampled_ripple(t, v, [10 * PERIOD], 0.0)
    bad = v.copy()
    bad[5] = np.nan
    with pytest.raises(MeasurementError):
        sampled_ripple(t, bad, [10 * PERIOD], PERIOD)
