"""Tests of band overlap, coverage and supply power"""
import numpy as np
import pytest

from pllmeasure import MeasurementError, coverage, overlap_min_pct, power_mw

GHZ = 1e9


# Band overlap
def test_overlap_in_percent_of_upper_fmin():
    # (2.52 - 2.4) / 2.4 = 5 %, not 4.76 % of 2.52 or 6 % of 2.0
    assert overlap_min_pct([(2.0 * GHZ, 2.52 * GHZ), (2.4 * GHZ, 3.0 * GHZ)]) == pytest.approx(5.0, abs=1e-9)


@pytest.mark.parametrize("low_overlap, high_overlap", [(5.0, 2.0), (2.0, 5.0)])
def test_overlap_picks_smallest_in_either_order(low_overlap, high_overlap):
    bands = [(2.0, 2.4 * (1 + low_overlap / 100)), (2.4, 2.9 * (1 + high_overlap / 100)), (2.9, 3.6)]
    assert overlap_min_pct(bands) == pytest.approx(2.0, abs=1e-9)
    assert overlap_min_pct(bands[::-1]) == pytest.approx(2.0, abs=1e-9)
    assert overlap_min_pct([bands[1], bands[2], bands[0]]) == pytest.approx(2.0, abs=1e-9)


def test_gap_is_negative():
    bands = [(2.4, 3.0), (2.0, 2.3), (2.95, 3.5)]
    assert overlap_min_pct(bands) == pytest.approx((2.3 - 2.4) / 2.4 * 100, abs=1e-9)


@pytest.mark.parametrize("bands, message", [
    ([(2.0, 2.5)], "1 bands given"),
    ([], "0 bands given"),
    (None, "missing"),
    ([(2.0, 2.5), (2.6, 2.4)], "not below fmax"),
    ([(2.0, 2.5), (2.4, 2.4)], "not below fmax"),
    ([(2.0, 2.5), (2.4, np.nan)], "not finite"),
    ([(2.0, 2.5), (2.4,)], "not an"),
    ([(2.0, 2.5), 2.4], "not an"),
    ([(2.0, 2.5), (-1.0, 3.0)], "positive"),
    ([(2.0, 2.5), ("a", 3.0)], "not a number"),
])
def test_overlap_rejects_bad_bands(bands, message):
    with pytest.raises(MeasurementError, match=message):
        overlap_min_pct(bands)


# Coverage
def test_coverage():
    assert coverage([(2.4, 3.4), (1.8, 2.5)], 2.3, 3.3)
    assert coverage([(1.8, 3.4)], 2.3, 3.3)
    assert coverage([(1.8, 2.6), (2.0, 2.2), (2.6, 3.3)], 2.3, 3.3)
    assert not coverage([(1.8, 2.5), (2.6, 3.4)], 2.3, 3.3)
    assert not coverage([(1.8, 2.5), (2.4, 3.2)], 2.3, 3.3)
    assert not coverage([(2.35, 2.8), (2.7, 3.4)], 2.3, 3.3)
    assert not coverage([(1.8, 2.0), (2.1, 2.2)], 2.3, 3.3)


@pytest.mark.parametrize("bands, low, high, message", [
    ([], 2.3, 3.3, "0 bands given"),
    ([(1.8, 3.4)], 3.3, 2.3, "not below high"),
    ([(1.8, 3.4)], np.nan, 3.3, "not finite"),
    ([(1.8, np.inf)], 2.3, 3.3, "not finite"),
    ([(3.4, 1.8)], 2.3, 3.3, "not below fmax"),
])
def test_coverage_rejects_bad_input(bands, low, high, message):
    with pytest.raises(MeasurementError, match=message):
        coverage(bands, low, high)


# Supply power
def uneven_time(stop=100e-9, points=3000, seed=4):
    """Sample times crowded towards the start, as after a start-up transient."""
    rng = np.random.default_rng(seed)
    return np.concatenate([[0.0], np.sort(stop * rng.uniform(0, 1, points) ** 3), [stop]])


def test_power_of_constant_supplies():
    t = np.linspace(0, 100e-9, 101)
    analog = np.full(t.size, -10e-3)
    logic = np.full(t.size, -2e-3)
    assert power_mw(t, [analog, logic], [2.5, 1.2], 0, 100e-9) == pytest.approx(27.4, rel=1e-12)
    assert power_mw(t, analog, 2.5, 20e-9, 60e-9) == pytest.approx(25.0, rel=1e-12)


def test_power_is_time_weighted():
    t = uneven_time()
    # Current ramps from 10 to 20 mA drawn; the mean over time is 15 mA
    current = -(10e-3 + 10e-3 * t / 100e-9)
    assert power_mw(t, [current], [2.5], 0, 100e-9) == pytest.approx(37.5, rel=1e-9)
    assert power_mw(t, [current], [2.5], 50e-9, 100e-9) == pytest.approx(43.75, rel=1e-9)
    assert power_mw(t, [current], [2.5 + 0 * t], 50e-9, 100e-9) == pytest.approx(43.75, rel=1e-9)


def test_power_rejects_bad_input():
    t = uneven_time()
    current = np.full(t.size, -10e-3)
    with pytest.raises(MeasurementError, match="sign slip|absorb"):
        power_mw(t, [-current], [2.5], 0, 100e-9)
    with pytest.raises(MeasurementError, match="2 supply currents for 1"):
        power_mw(t, [current, current], [2.5], 0, 100e-9)
    with pytest.raises(MeasurementError, match="points for"):
        power_mw(t, [current[:-1]], [2.5], 0, 100e-9)
    nan = current.copy()
    nan[7] = np.nan
    with pytest.raises(MeasurementError, match="non-finite"):
        power_mw(t, [nan], [2.5], 0, 100e-9)
    with pytest.raises(MeasurementError, match="not finite"):
        power_mw(t, [current], [np.nan], 0, 100e-9)
    with pytest.raises(MeasurementError, match="explicit start"):
        power_mw(t, [current], [2.5], None, 100e-9)
    with pytest.raises(MeasurementError, match="leaves the data span"):
        power_mw(t, [current], [2.5], 0, 200e-9)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        power_mw(t[::-1], [current], [2.5], 0, 100e-9)
    with pytest.raises(MeasurementError, match="no supply current"):
        power_mw(t, [], [], 0, 100e-9)
    with pytest.raises(MeasurementError, match="missing"):
        power_mw(t, None, [2.5], 0, 100e-9)
