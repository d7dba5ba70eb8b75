"""Tests of crossings, frequency, duty cycle and phase spacing"""
import numpy as np
import pytest

from pllmeasure import (MeasurementError, crossings, duty_cycle, frequency, pair_spacing_errors, period_mean,
                        phase_spacing_error, rise_time, worst_duty_error)

PS = 1e-12


def trapezoid(t, rises, falls, ramp, low=0.0, high=1.0):
    """A clock whose edges pass mid-level at the given times, with linear ramps."""
    corners, levels = [], []
    for edge, start, end in sorted([(r, low, high) for r in rises] + [(f, high, low) for f in falls]):
        corners += [edge - ramp / 2, edge + ramp / 2]
        levels += [start, end]
    return np.interp(t, corners, levels)


def clock(t, period, duty, ramp, delay=0.0):
    """Rising edges at delay + k period, high for duty x period."""
    rises = delay + period * np.arange(-1, int(t[-1] / period) + 2)
    return trapezoid(t, rises, rises + duty * period, ramp), rises


# Find crossings
def test_rise_and_fall_crossings_at_offset_level():
    t = np.linspace(0, 10e-9, 10001)
    v = trapezoid(t, [2e-9, 6e-9], [4e-9, 8e-9], 200 * PS)
    # At level 0.25 a rise passes 50 ps before its middle and a fall 50 ps after
    rise = crossings(t, v, 0.25, "rise")
    fall = crossings(t, v, 0.25, "fall")
    assert rise == pytest.approx([1.95e-9, 5.95e-9], abs=1e-16)
    assert fall == pytest.approx([4.05e-9, 8.05e-9], abs=1e-16)
    assert crossings(t, v, 0.25, "both") == pytest.approx([1.95e-9, 4.05e-9, 5.95e-9, 8.05e-9], abs=1e-16)
    assert crossings(t, v, 0.25) == pytest.approx(rise)


def test_differential_crossings_with_uneven_steps():
    rng = np.random.default_rng(1)
    t = np.sort(rng.uniform(0, 5e-9, 4000))
    vp = 2.3 + 0.2 * np.sin(2 * np.pi * 1e9 * t)
    vn = 2.3 - 0.2 * np.sin(2 * np.pi * 1e9 * t)
    assert crossings(t, vp - vn, 0.0, "rise") == pytest.approx([1e-9, 2e-9, 3e-9, 4e-9], abs=0.01 * PS)
    assert crossings(t, vp - vn, 0.0, "fall") == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9],
                                                                abs=0.01 * PS)
    assert crossings(t, vn - vp, 0.0, "rise") == pytest.approx([0.5e-9, 1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9],
                                                               abs=0.01 * PS)


@pytest.mark.parametrize("t, v, level, edge, message", [
    ([0, 1, 2], [0, 1], 0.5, "rise", "2 points for 3"),
    ([0, 2, 1], [0, 1, 0], 0.5, "rise", "not strictly increasing"),
    ([0, 1, 1], [0, 1, 0], 0.5, "rise", "not strictly increasing"),
    ([0, 1, 2], [0, np.nan, 1], 0.5, "rise", "non-finite"),
    ([0, np.inf, 2], [0, 1, 1], 0.5, "rise", "non-finite|increasing"),
    ([0], [0], 0.5, "rise", "at least 2"),
    ([], [], 0.5, "rise", "at least 2"),
    (None, [0, 1], 0.5, "rise", "missing"),
    ([0, 1, 2], [0, 1, 2], np.nan, "rise", "not finite"),
    ([0, 1, 2], [0, 1, 2], 0.5, "up", "edge must be"),
    ([0, 1, 2], [0, 1, 2], 0.5, "fall", "never crosses"),
    ([0, 1, 2], [0, 0.2, 0.4], 0.5, "both", "never crosses"),
    ([[0, 1], [2, 3]], [[0, 1], [1, 0]], 0.5, "rise", "one-dimensional"),
    (["a", "b"], [0, 1], 0.5, "rise", "not numeric"),
])
def test_crossings_reject_bad_input(t, v, level, edge, message):
    with pytest.raises(MeasurementError, match=message):
        crossings(t, v, level, edge)


# Measure frequency
def test_frequency_of_uneven_samples():
    rng = np.random.default_rng(2)
    t = np.sort(np.concatenate([[0.0, 20e-9], rng.uniform(0, 20e-9, 20000)]))
    v = np.sin(2 * np.pi * 3.2e9 * t + 0.3)
    assert frequency(t, v) == pytest.approx(3.2e9, rel=1e-6)


def test_frequency_window_and_level():
    t = np.linspace(0, 20e-9, 40001)
    # Phase-continuous step from 1 GHz to 2 GHz at 10 ns
    phase = 2 * np.pi * np.where(t < 10e-9, 1e9 * t, 10 + 2e9 * (t - 10e-9))
    v = 1.0 + 0.5 * np.sin(phase)
    assert frequency(t, v, 1.0, stop=10e-9) == pytest.approx(1e9, rel=1e-5)
    assert frequency(t, v, 1.0, start=10e-9) == pytest.approx(2e9, rel=1e-5)
    with pytest.raises(MeasurementError, match="glitch or missing"):
        frequency(t, v, 1.0, start=2e-9, stop=18e-9)
    with pytest.raises(MeasurementError, match="never crosses"):
        frequency(t, v)


@pytest.mark.parametrize("start, stop, message", [
    (0.0, 1.9e-9, "2 rising edges"),
    (5e-9, 5e-9, "not before"),
    (6e-9, 5e-9, "not before"),
    (-1e-9, 5e-9, "leaves the data span"),
    (0.0, 30e-9, "leaves the data span"),
    (np.nan, 5e-9, "not finite"),
])
def test_frequency_rejects_short_or_bad_window(start, stop, message):
    t = np.linspace(0, 20e-9, 20001)
    v = np.sin(2 * np.pi * 1e9 * t - 0.1)
    with pytest.raises(MeasurementError, match=message):
        frequency(t, v, 0.0, start, stop)


def test_frequency_rejects_nan():
    t = np.linspace(0, 20e-9, 2001)
    v = np.sin(2 * np.pi * 1e9 * t)
    v[700] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        frequency(t, v)


# Measure duty cycle
@pytest.mark.parametrize("duty", [45.0, 55.0, 50.0, 48.5])
def test_duty_cycle_known_values(duty):
    period = 312.5 * PS
    t = np.linspace(0, 40 * period, 40 * 200 + 1)
    d, _ = clock(t, period, duty / 100, 20 * PS, delay=37 * PS)
    vp, vn = 2.3 + 0.15 * (2 * d - 1), 2.3 - 0.15 * (2 * d - 1)
    assert duty_cycle(t, vp, vn) == pytest.approx(duty, abs=0.01)
    assert duty_cycle(t, vn, vp) == pytest.approx(100 - duty, abs=0.01)


def test_duty_cycle_window():
    period = 1e-9
    t = np.linspace(0, 20e-9, 20001)
    first, _ = clock(t, period, 0.45, 50 * PS)
    second, _ = clock(t, period, 0.55, 50 * PS)
    d = np.where(t < 10e-9, first, second)
    assert duty_cycle(t, d, 0.5 + 0 * t, stop=9.9e-9) == pytest.approx(45.0, abs=0.01)
    assert duty_cycle(t, d, 0.5 + 0 * t, start=10e-9) == pytest.approx(55.0, abs=0.01)


def test_duty_cycle_rejects_glitch_and_short_input():
    period = 1e-9
    t = np.linspace(0, 10e-9, 10001)
    d, rises = clock(t, period, 0.5, 50 * PS)
    glitched = d.copy()
    glitched[(t > 4.7e-9) & (t < 4.75e-9)] = 1.0
    with pytest.raises(MeasurementError, match="glitch or missing"):
        duty_cycle(t, glitched, 0.5 + 0 * t)
    with pytest.raises(MeasurementError, match="glitch or missing"):
        frequency(t, glitched - 0.5)
    stuck = d.copy()
    stuck[(t > 6.2e-9) & (t < 7.3e-9)] = 1.0
    with pytest.raises(MeasurementError, match="glitch or missing"):
        duty_cycle(t, stuck, 0.5 + 0 * t)
    with pytest.raises(MeasurementError, match="2 rising edges"):
        duty_cycle(t, d, 0.5 + 0 * t, stop=2.2e-9)
    with pytest.raises(MeasurementError, match="points for"):
        duty_cycle(t, d, 0.5 + 0 * t[:-1])
    nan = d.copy()
    nan[10] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        duty_cycle(t, nan, 0.5 + 0 * t)
    with pytest.raises(MeasurementError, match="never crosses"):
        duty_cycle(t, d, 2.0 + 0 * t)


# Read a short window at a coarse time step
def test_duty_cycle_two_periods_coarse_steps():
    period = 312.5 * PS
    t = np.linspace(0, 6 * period, 6 * 100 + 1)
    d, _ = clock(t, period, 0.487, 40 * PS, delay=11 * PS)
    assert duty_cycle(t, d, 0.5 + 0 * t, start=2 * period, stop=4.2 * period) == pytest.approx(48.7, abs=0.02)


# Average over whole periods
@pytest.mark.parametrize("duty", [46.0, 50.0, 53.5])
def test_period_mean_of_a_clock_follows_its_duty(duty):
    print(f"period mean at {duty}% duty")
    period = 312.5 * PS
    t = np.linspace(0, 12 * period, 12 * 200 + 1)
    d, _ = clock(t, period, duty / 100, 30 * PS, delay=23 * PS)
    vp, vn = 2.35 + 0.15 * (2 * d - 1), 2.35 - 0.15 * (2 * d - 1)
    # Levels of +-0.3 V give 0.6 V x (D - 0.5) with symmetric ramps
    assert period_mean(t, vp, vn, start=period, stop=11 * period) == pytest.approx(0.6 * (duty / 100 - 0.5), abs=2e-5)
    assert period_mean(t, vn, vp, start=period, stop=11 * period) == pytest.approx(-0.6 * (duty / 100 - 0.5), abs=2e-5)


def test_period_mean_reads_an_offset_not_the_crossings():
    print("period mean of a shifted sine")
    period = 400 * PS
    t = np.linspace(0, 7.3 * period, 7301)
    # A DC shift moves the mean by its whole size, whatever the window's phase
    for shift in (0.012, -0.031):
        v = 0.2 * np.sin(2 * np.pi * t / period + 0.4) + shift
        assert period_mean(t, v, 0 * t) == pytest.approx(shift, abs=2e-5)
        assert period_mean(t, v, 0 * t, start=1.3 * period, stop=3.2 * period) == pytest.approx(shift, abs=2e-5)


def test_period_mean_rejects_short_and_garbled_input():
    print("period mean, bad input")
    period = 1e-9
    t = np.linspace(0, 10e-9, 10001)
    d, _ = clock(t, period, 0.5, 50 * PS, delay=0.3e-9)
    with pytest.raises(MeasurementError, match="at least 2 needed"):
        period_mean(t, d, 0.5 + 0 * t, start=1.0e-9, stop=2.2e-9)
    glitched = d.copy()
    glitched[(t > 4.9e-9) & (t < 4.95e-9)] = 1.0
    with pytest.raises(MeasurementError, match="glitch or missing"):
        period_mean(t, glitched, 0.5 + 0 * t)
    nan = d.copy()
    nan[10] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        period_mean(t, nan, 0.5 + 0 * t)
    with pytest.raises(MeasurementError, match="never crosses"):
        period_mean(t, d, 2.0 + 0 * t)
    with pytest.raises(MeasurementError, match="points for"):
        period_mean(t, d, 0.5 + 0 * t[:-1])


# Pick the worst duty cycle
def test_worst_duty_error_known_values():
    print("worst duty error")
    assert worst_duty_error([50.2, 48.9, 51.0, 49.5]) == (1, pytest.approx(-1.1))
    assert worst_duty_error([49.5, 51.0, 48.9, 50.2]) == (2, pytest.approx(-1.1))
    assert worst_duty_error([48.9, 51.2]) == (1, pytest.approx(1.2))
    assert worst_duty_error([51.2, 48.9]) == (0, pytest.approx(1.2))


@pytest.mark.parametrize("duties", [None, [], [50.0, float("nan")], [50.0, 100.0], [-1.0], "fifty"])
def test_worst_duty_error_rejects_garbled_input(duties):
    with pytest.raises(MeasurementError):
        worst_duty_error(duties)


# Measure phase spacing
def ten_phases(offsets, period=312.5 * PS, cycles=12):
    """Rising edges of phases 0..324 degrees, phase k moved by offsets[k]."""
    start = 1e-9
    return [start + k * period / 10 + offsets[k] + period * np.arange(cycles) for k in range(10)]


def test_ideal_phases_have_no_spacing_error():
    assert phase_spacing_error(ten_phases(np.zeros(10))) < 1e-6 * PS


@pytest.mark.parametrize("small, large", [(3, 7), (7, 3)])
def test_spacing_picks_worst_in_either_order(small, large):
    offsets = np.zeros(10)
    offsets[small] = 1.0 * PS
    offsets[large] = 2.5 * PS
    assert phase_spacing_error(ten_phases(offsets)) == pytest.approx(2.5 * PS, abs=1e-4 * PS)


def test_spacing_includes_the_wrap():
    # Each adjacent step is 0.2 ps long; the wrap from 324 back to 0 degrees is 1.8 ps short
    offsets = 0.2 * PS * np.arange(10)
    assert phase_spacing_error(ten_phases(offsets)) == pytest.approx(1.8 * PS, abs=1e-4 * PS)


def test_spacing_wrap_with_edges_cropped_in_one_window():
    # Phases cropped to one window start at different cycles
    edges = ten_phases(0.2 * PS * np.arange(10))
    window = (1.1e-9, 4.0e-9)
    cropped = [e[(e >= window[0]) & (e <= window[1])] for e in edges]
    assert phase_spacing_error(cropped) == pytest.approx(1.8 * PS, abs=1e-4 * PS)


def test_spacing_with_given_period():
    period = 312.5 * PS
    # A 315 ps period puts each target 0.25 ps beyond the true 31.25 ps steps
    assert phase_spacing_error(ten_phases(np.zeros(10), period), period=315 * PS) == \
        pytest.approx(0.25 * PS, abs=1e-4 * PS)
    assert phase_spacing_error(ten_phases(np.zeros(10), period), period=period) < 1e-6 * PS


def test_spacing_of_reversed_phases():
    # Reversed order: each step is -T/10, nearest to the target at T/10 off by T/5
    edges = ten_phases(np.zeros(10))[::-1]
    assert phase_spacing_error(edges) == pytest.approx(62.5 * PS, abs=1e-4 * PS)


def test_spacing_rejects_bad_edge_lists():
    edges = ten_phases(np.zeros(10))
    with pytest.raises(MeasurementError, match="9 edge lists"):
        phase_spacing_error(edges[:9])
    with pytest.raises(MeasurementError, match="missing"):
        phase_spacing_error(None)
    missing = list(edges)
    missing[4] = np.delete(missing[4], 5)
    with pytest.raises(MeasurementError, match="glitch or missing"):
        phase_spacing_error(missing)
    glitch = list(edges)
    glitch[6] = np.sort(np.append(glitch[6], glitch[6][3] + 100 * PS))
    with pytest.raises(MeasurementError, match="glitch or missing"):
        phase_spacing_error(glitch)
    short = list(edges)
    short[2] = short[2][:2]
    with pytest.raises(MeasurementError, match="at least 3"):
        phase_spacing_error(short)
    nan = list(edges)
    nan[8] = nan[8].copy()
    nan[8][3] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        phase_spacing_error(nan)
    unsorted = list(edges)
    unsorted[1] = unsorted[1][::-1]
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        phase_spacing_error(unsorted)
    with pytest.raises(MeasurementError, match="positive"):
        phase_spacing_error(edges, period=-1.0)
    with pytest.raises(MeasurementError, match="glitch or missing"):
        phase_spacing_error(edges, period=600 * PS)


# Spacing error of each pair
def test_pair_errors_place_one_late_phase():
    # Phase 4 comes 1.5 ps late: the pair before it is long, the pair after it short
    offsets = np.zeros(10)
    offsets[4] = 1.5 * PS
    expected = np.zeros(10)
    expected[3], expected[4] = 1.5 * PS, -1.5 * PS
    assert pair_spacing_errors(ten_phases(offsets)) == pytest.approx(expected, abs=1e-4 * PS)


def test_pair_errors_of_swapped_phases():
    # Phases 3 and 4 listed the wrong way round
    edges = ten_phases(np.zeros(10))
    edges[3], edges[4] = edges[4], edges[3]
    step = 31.25 * PS
    expected = np.zeros(10)
    expected[2], expected[3], expected[4] = step, -2 * step, step
    assert pair_spacing_errors(edges) == pytest.approx(expected, abs=1e-4 * PS)
    assert phase_spacing_error(edges) == pytest.approx(2 * step, abs=1e-4 * PS)


def test_pair_errors_agree_with_the_worst():
    offsets = 0.3 * PS * np.sin(np.arange(10))
    errors = pair_spacing_errors(ten_phases(offsets))
    assert np.max(np.abs(errors)) == pytest.approx(phase_spacing_error(ten_phases(offsets)), abs=1e-9 * PS)
    assert errors[9] == pytest.approx(offsets[0] - offsets[9], abs=1e-4 * PS)


def test_pair_errors_reject_garbled_lists():
    edges = ten_phases(np.zeros(10))
    with pytest.raises(MeasurementError, match="11 edge lists"):
        pair_spacing_errors(edges + [edges[0]])
    glitch = list(edges)
    glitch[2] = np.sort(np.append(glitch[2], glitch[2][4] + 50 * PS))
    with pytest.raises(MeasurementError, match="glitch or missing"):
        pair_spacing_errors(glitch)
    text = list(edges)
    text[5] = ["edge"] * 12
    with pytest.raises(MeasurementError, match="not numeric"):
        pair_spacing_errors(text)


# Measure rise time
@pytest.mark.parametrize("ramp_ps", [93.0, 40.0])
def test_rise_time_of_a_trapezoid(ramp_ps):
    print(f"10-90% rise of a {ramp_ps} ps ramp")
    period = 312.5 * PS
    t = np.linspace(0, 10 * period, 10 * 400 + 1)
    d, _ = clock(t, period, 0.48, ramp_ps * PS, delay=17 * PS)
    v = 2.3 + 0.4 * d
    # A linear ramp passes 10% to 90% in 0.8 of its length
    assert rise_time(t, v, start=period, stop=9 * period) == pytest.approx(0.8 * ramp_ps * PS, rel=2e-3)
    assert rise_time(t, v, start=period, stop=9 * period, low=0.2, high=0.8) == pytest.approx(0.6 * ramp_ps * PS,
                                                                                               rel=2e-3)


def test_rise_time_reads_rising_edges_only():
    print("slow fall, fast rise")
    t = np.linspace(0, 10e-9, 20001)
    corners, levels = [], []
    for k in range(10):
        corners += [k * 1e-9, k * 1e-9 + 50 * PS, k * 1e-9 + 0.5e-9, k * 1e-9 + 0.9e-9]
        levels += [0.0, 1.0, 1.0, 0.0]
    v = np.interp(t, corners, levels)
    assert rise_time(t, v, start=0.95e-9, stop=9.95e-9) == pytest.approx(40 * PS, rel=1e-2)


def test_rise_time_rejects_glitch_flat_and_bad_levels():
    print("rise time, bad input")
    period = 1e-9
    t = np.linspace(0, 10e-9, 10001)
    d, _ = clock(t, period, 0.5, 100 * PS, delay=0.3e-9)
    glitched = d.copy()
    # A dip back below 10% on one rising edge
    glitched[(t > 4.29e-9) & (t < 4.31e-9)] = 0.0
    with pytest.raises(MeasurementError, match="glitch"):
        rise_time(t, glitched, start=1e-9, stop=9e-9)
    with pytest.raises(MeasurementError, match="no swing"):
        rise_time(t, 0 * t + 1.0)
    with pytest.raises(MeasurementError, match="levels must"):
        rise_time(t, d, low=0.9, high=0.1)
    with pytest.raises(MeasurementError, match="at least 2 needed"):
        rise_time(t, d, start=1e-9, stop=2.2e-9)
    with pytest.raises(MeasurementError, match="non-finite"):
        rise_time(t, np.where(t > 5e-9, np.nan, d))
    with pytest.raises(MeasurementError, match="missing"):
        rise_time(None, d)
