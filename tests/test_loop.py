"""Tests of phase error, hold and static error, and reference spur"""
import numpy as np
import pytest

from pllmeasure import MeasurementError, hold_error, phase_errors, ref_spur_dbc, static_error

PS = 1e-12
T_REF = 10e-9


def reference(cycles=60, start=3e-9):
    return start + T_REF * np.arange(cycles)


# Pair reference and feedback edges
def test_late_feedback_gives_positive_error():
    ref = reference()
    wander = 30 * PS + 5 * PS * np.sin(np.arange(ref.size))
    times, errors = phase_errors(ref, ref + wander)
    assert np.array_equal(times, ref)
    assert errors == pytest.approx(wander, abs=1e-6 * PS)
    times, errors = phase_errors(ref, ref - wander)
    assert errors == pytest.approx(-wander, abs=1e-6 * PS)


def test_large_errors_pair_with_the_nearest_edge():
    ref = reference(20)
    late = phase_errors(ref, ref + 4.0e-9)[1]
    early = phase_errors(ref, ref - 4.0e-9)[1]
    assert late == pytest.approx(np.full(20, 4.0e-9), abs=1e-6 * PS)
    assert early == pytest.approx(np.full(20, -4.0e-9), abs=1e-6 * PS)


def test_window_selects_reference_edges():
    ref = reference(40)
    fb = ref[10:] + 12 * PS
    times, errors = phase_errors(ref, fb, start=ref[10] - 1e-9)
    assert np.array_equal(times, ref[10:])
    assert errors == pytest.approx(np.full(30, 12 * PS), abs=1e-6 * PS)
    times, errors = phase_errors(ref, fb, start=ref[10] - 1e-9, stop=ref[20] + 1e-9)
    assert times.size == 11
    with pytest.raises(MeasurementError, match="half a reference period"):
        phase_errors(ref, fb)


def test_phase_errors_reject_bad_edges():
    ref = reference(30)
    fb = ref + 20 * PS
    with pytest.raises(MeasurementError, match="half a reference period"):
        phase_errors(ref, np.delete(fb, 12))
    with pytest.raises(MeasurementError, match="extra or missing"):
        phase_errors(ref, np.sort(np.append(fb, fb[7] + 5e-9)))
    with pytest.raises(MeasurementError, match="extra or missing"):
        phase_errors(ref, ref[0] + 20 * PS + T_REF / 2 * np.arange(60))
    with pytest.raises(MeasurementError, match="glitch or missing"):
        phase_errors(np.delete(ref, 9), fb)
    with pytest.raises(MeasurementError, match="at least 1"):
        phase_errors(ref, [])
    with pytest.raises(MeasurementError, match="at least 2"):
        phase_errors(ref[:1], fb)
    with pytest.raises(MeasurementError, match="missing"):
        phase_errors(None, fb)
    nan = fb.copy()
    nan[4] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        phase_errors(ref, nan)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        phase_errors(ref, fb[::-1])
    with pytest.raises(MeasurementError, match="reference edges in the window"):
        phase_errors(ref, fb, start=ref[-1] + 1e-9)


# Hold and static error
@pytest.mark.parametrize("first, second", [(6 * PS, -9 * PS), (-9 * PS, 6 * PS)])
def test_hold_error_picks_worst_in_either_order(first, second):
    times = reference(50)
    errors = np.full(50, 2 * PS)
    errors[29] = 300 * PS
    errors[35] = first
    errors[44] = second
    assert hold_error(times, errors) == pytest.approx(9 * PS, rel=1e-12)
    assert hold_error(times, errors, cycles=21) == pytest.approx(300 * PS, rel=1e-12)


def test_hold_error_counts_the_last_cycle():
    times = reference(30)
    errors = np.full(30, 1 * PS)
    errors[-1] = -4 * PS
    assert hold_error(times, errors, cycles=20) == pytest.approx(4 * PS, rel=1e-12)


def test_static_error_is_mean_magnitude():
    times = reference(60)
    errors = np.full(60, 200 * PS)
    errors[20:] = -12 * PS + 5 * PS * (-1) ** np.arange(40)
    assert static_error(times, errors, 40) == pytest.approx(12 * PS, rel=1e-9)
    assert static_error(times, -errors, 40) == pytest.approx(12 * PS, rel=1e-9)
    assert static_error(times, errors, 41) == pytest.approx((200 - 12 * 40) / 41 * PS * -1, rel=1e-9)


@pytest.mark.parametrize("function", [hold_error, static_error])
def test_hold_and_static_reject_bad_input(function):
    times = reference(30)
    errors = np.full(30, 3 * PS)
    with pytest.raises(MeasurementError, match="the last 40 needed"):
        function(times, errors, 40)
    with pytest.raises(MeasurementError, match="29 errors for 30 times"):
        function(times, errors[:-1], 20)
    nan = errors.copy()
    nan[25] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        function(times, nan, 20)
    with pytest.raises(MeasurementError, match="at least 1"):
        function(times, errors, 0)
    with pytest.raises(MeasurementError, match="whole number"):
        function(times, errors, 2.5)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        function(times[::-1], errors, 20)
    with pytest.raises(MeasurementError, match="at least 1"):
        function([], [], 20)


# Reference spur
def modulated_edges(beta, f_mod=100e6, f0=3.2e9, span=2e-6, jitter=0.0, seed=3, extra=()):
    """Rising edges of a clock whose phase is 2 pi f0 t + beta sin(2 pi f_mod t)."""
    terms = [(beta, f_mod)] + list(extra)
    ideal = (np.arange(int(span * f0)) + 0.37) / f0
    edges = ideal.copy()
    # Solve 2 pi f0 t + sum(b sin(2 pi f t)) = 2 pi k by fixed-point steps
    for _ in range(20):
        edges = ideal - sum(b * np.sin(2 * np.pi * f * edges) for b, f in terms) / (2 * np.pi * f0)
    if jitter:
        edges = edges + np.random.default_rng(seed).normal(0, jitter, edges.size)
    return 5e-6 + edges


@pytest.mark.parametrize("spur", [-40.0, -32.0, -55.0])
def test_spur_of_known_modulation(spur):
    beta = 2 * 10 ** (spur / 20)
    assert ref_spur_dbc(modulated_edges(beta), 100e6) == pytest.approx(spur, abs=0.5)


def test_spur_with_jitter_offset_and_other_tones():
    beta = 2 * 10 ** (-40 / 20)
    edges = modulated_edges(beta, f0=3.2e9 * (1 + 3e-4), jitter=50e-15,
                            extra=[(2 * 10 ** (-30 / 20), 23e6), (2 * 10 ** (-35 / 20), 200e6)])
    assert ref_spur_dbc(edges, 100e6) == pytest.approx(-40.0, abs=0.5)


def test_no_modulation_reads_no_spur():
    assert ref_spur_dbc(modulated_edges(0.0), 100e6) < -80
    assert ref_spur_dbc(modulated_edges(0.0, jitter=10e-15), 100e6) < -80
    # A tone at twice the reference is not the reference spur
    assert ref_spur_dbc(modulated_edges(0.0, extra=[(0.02, 200e6)]), 100e6) < -80


def test_spur_rejects_bad_edges():
    edges = modulated_edges(0.02)
    with pytest.raises(MeasurementError, match="at least 3 needed"):
        ref_spur_dbc(edges[:80], 100e6)
    with pytest.raises(MeasurementError, match="at least 8"):
        ref_spur_dbc(edges[:5], 100e6)
    with pytest.raises(MeasurementError, match="positive"):
        ref_spur_dbc(edges, 0.0)
    with pytest.raises(MeasurementError, match="too slow"):
        ref_spur_dbc(edges[::20], 100e6)
    nan = edges.copy()
    nan[100] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        ref_spur_dbc(nan, 100e6)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        ref_spur_dbc(edges[::-1], 100e6)
    with pytest.raises(MeasurementError, match="missing"):
        ref_spur_dbc(None, 100e6)
    with pytest.raises(MeasurementError, match="glitch or missing"):
        ref_spur_dbc(np.delete(edges, 300), 100e6)
