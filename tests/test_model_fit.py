"""Model fit, band survey and behavioural loop helpers"""
import importlib.util
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import behaviour  # noqa: E402
import fit  # noqa: E402
import ringpoints  # noqa: E402

# Load the model bench by its path, because the model folder shares its name
loader = importlib.util.spec_from_file_location("model_bench", ROOT / "benches/model.py")
bench = importlib.util.module_from_spec(loader)
loader.loader.exec_module(bench)
from pllmeasure import MeasurementError  # noqa: E402

CTX = SimpleNamespace(corner="tt", vdd=2.5, vddl=1.2, temp=27.0)


def points(a0, a1, a2, controls=(0.85, 1.25, 1.65), vref=1.25):
    return [{"vctrl": v, "freq": a0 + a1 * (v - vref) + a2 * (v - vref) ** 2, "swing": 0.25} for v in controls]


def fitted_band(a0=3.0e9, a1=0.8e9, a2=-0.1e9):
    return fit.band_fit(CTX, {"range": 0, "band": 2, "points": points(a0, a1, a2)})


# Quadratic fit and lock point

def test_quadratic_recovers_its_coefficients():
    found = fit.quadratic(points(3.1e9, 0.75e9, -0.2e9, controls=(0.8, 1.1, 1.3, 1.7)), 1.25)
    assert found == pytest.approx((3.1e9, 0.75e9, -0.2e9), rel=1e-9)


def test_quadratic_needs_three_distinct_points():
    with pytest.raises(MeasurementError):
        fit.quadratic(points(3e9, 0.8e9, 0, controls=(0.85, 0.85, 1.65)), 1.25)


def test_lock_vctrl_and_slope():
    band = fitted_band()
    vctrl = fit.holds(band, 3.2e9)
    u = vctrl - 1.25
    assert 3.0e9 + 0.8e9 * u - 0.1e9 * u * u == pytest.approx(3.2e9, rel=1e-9)
    assert vctrl > 1.25
    assert fit.slope(band["coefficients"], 1.25, vctrl) == pytest.approx(0.8e9 - 0.2e9 * u, rel=1e-9)


def test_a_band_does_not_hold_outside_its_window():
    band = fitted_band()
    assert fit.holds(band, 2.6e9) is None
    assert fit.holds(band, 3.4e9) is None
    assert fit.holds(band, 2.8e9) < 1.25


def test_search_keeps_the_band_nearest_at_vcm_in_either_order():
    low, high = fitted_band(a0=3.1e9), fitted_band(a0=3.35e9)
    assert fit.search_choice([(low, 1.4), (high, 1.1)], 3.2e9)[0] is low
    assert fit.search_choice([(high, 1.1), (low, 1.4)], 3.2e9)[0] is low
    assert fit.search_choice([], 3.2e9) is None


# Band survey with a synthetic ring

FAKE_START = SimpleNamespace(nodeset=lambda leave=(): "", lines=lambda leave=(), write=True: [], passed=lambda: None)

def synthetic(range_bit, band, vctrl):
    base = 2.70e9 if range_bit == 0 else 1.90e9
    return base * 1.062 ** band * (1 + 0.28 * (vctrl - 1.25) - 0.02 * (vctrl - 1.25) ** 2)


@pytest.fixture
def survey(monkeypatch):
    calls = []

    def measure_ring(ctx, requests, temp=None, nodeset=None, starts=()):
        found = []
        for range_bit, band, controls, _ in requests:
            calls.append((range_bit, band, len(controls)))
            found.append({"range": range_bit, "band": band,
                          "points": [{"vctrl": v, "freq": synthetic(range_bit, band, v), "swing": 0.25}
                                     for v in controls]})
        return found

    monkeypatch.setattr(ringpoints, "measure_ring", measure_ring)
    monkeypatch.setattr(ringpoints.ring, "seed", lambda ctx, cold=False: "")
    monkeypatch.setattr(ringpoints, "start_point", lambda ctx, nodeset: FAKE_START)
    return fit.Survey(CTX, [2.4e9, 2.8e9, 3.2e9]).run(), calls


def test_survey_finds_every_holding_band(survey):
    result, calls = survey
    expected = set()
    for range_bit in (0, 1):
        for band in range(8):
            low, high = synthetic(range_bit, band, 0.85), synthetic(range_bit, band, 1.65)
            if any(low <= t <= high for t in (2.4e9, 2.8e9, 3.2e9)):
                expected.add((range_bit, band))
    holding = {(f["range"], f["band"]) for t in (2.4e9, 2.8e9, 3.2e9) for f, _ in result.holding(t)}
    print(f"holding {sorted(holding)}, deck calls {calls}")
    assert holding == expected


def test_survey_proves_its_neighbours_with_one_point(survey):
    result, calls = survey
    singles = [(r, b) for r, b, count in calls if count == 1]
    for range_bit, band in singles:
        assert (range_bit, band) not in result.full
        assert result.outside(range_bit, band)
    wasted = [key for key, fitted in result.full.items() if not result.holds_any(*key)]
    assert not wasted


def test_survey_measures_only_the_points_that_a_single_deck_left(monkeypatch):
    calls = []

    def measure_ring(ctx, requests, temp=None, nodeset=None, starts=()):
        for range_bit, band, controls, _ in requests:
            calls.append((range_bit, band, [round(v, 4) for v in controls]))
        return [{"range": r, "band": b, "points": [{"vctrl": round(v, 4), "freq": synthetic(r, b, v), "swing": 0.25}
                                                   for v in controls]} for r, b, controls, _ in requests]

    monkeypatch.setattr(ringpoints, "measure_ring", measure_ring)
    monkeypatch.setattr(ringpoints.ring, "seed", lambda ctx, cold=False: "")
    monkeypatch.setattr(ringpoints, "start_point", lambda ctx, nodeset: FAKE_START)
    survey = fit.Survey(CTX, [2.4e9, 2.8e9, 3.2e9])
    survey.measure_single(0, 3, survey.high)
    survey.measure_full(0, 3)
    print(f"deck calls {calls}")
    assert calls == [(0, 3, [1.65]), (0, 3, [0.85, 1.25])]
    fitted = survey.full[(0, 3)]
    assert [p["vctrl"] for p in fitted["points"]] == [0.85, 1.25, 1.65]
    for v in (0.85, 1.25, 1.65):
        assert fit.frequency(fitted["coefficients"], fitted["vref"], v) == pytest.approx(synthetic(0, 3, v), rel=1e-9)


def test_ring_decks_start_their_bipolar_devices_off_only_when_hot():
    names = ringpoints.bipolar_names({"v(q.xa.qnpn13g2#collci)": 0, "v(q.xa.qnpn13g2#substrate)": 0, "v(xa.t)": 0,
                                      "v(q.xb.qnpn13g2#collci)": 0})
    assert names == ["q.xa.qnpn13g2", "q.xb.qnpn13g2"]
    assert ringpoints.start_lines(125.0, names) == ["alter @q.xa.qnpn13g2[off]=1", "alter @q.xb.qnpn13g2[off]=1"]
    assert ringpoints.start_lines(27.0, names) == []
    assert ringpoints.start_lines(-40.0, names) == []


def test_nodeset_line_holds_every_node_six_to_a_line():
    line = ringpoints.nodeset_line({f"n{k}": 0.1 * k for k in range(8)})
    assert line.splitlines()[0] == ".nodeset v(n0)=0.000000 v(n1)=0.100000 v(n2)=0.200000 v(n3)=0.300000 " \
                                   "v(n4)=0.400000 v(n5)=0.500000"
    assert line.splitlines()[1] == "+ v(n6)=0.600000 v(n7)=0.700000"


# Divider chain delay

def square(time, period, delay, level=1.0):
    return level * np.sign(np.sin(2 * np.pi * (time - delay) / period) + 1e-12)


def test_trace_delay_adds_stage_delays():
    time = np.arange(0, 40e-9, 1e-12)
    period = 0.3125e-9
    data = {"in": square(time, period, 0.0),
            "buffer": square(time, period, 15e-12),
            "half": square(time, 2 * period, 15e-12 + 40e-12),
            "out": 0.6 + square(time, 8 * period, 15e-12 + 40e-12 + 150e-12, 0.6)}
    stages = [("in", "in", 0.0, "both"), ("buffer", "buffer", 0.0, "both"), ("half", "half", 0.0, "both"),
              ("out", "out", 0.6, "rise")]
    found = fit.trace_delay(time, data, stages, 2e-9)
    assert found["delay"] == pytest.approx(205e-12, abs=2e-12)
    assert found["stages"]["half"] == pytest.approx(40e-12, abs=2e-12)


def test_trace_delay_rejects_an_ambiguous_stage():
    time = np.arange(0, 20e-9, 1e-12)
    period = 0.3125e-9
    data = {"in": square(time, period, 0.0), "out": square(time, period, 0.3e-9)}
    stages = [("in", "in", 0.0, "both"), ("out", "out", 0.0, "both")]
    with pytest.raises(MeasurementError):
        fit.trace_delay(time, data, stages, 2e-9)


# Behavioural loop helpers

def test_feedback_edges_at_whole_divided_cycles():
    time = np.linspace(0, 40e-9, 4001)
    cycles = -8 + 3.2e9 * time
    edges = behaviour.feedback_edges(time, cycles, 32, 0.5e-9)
    assert edges == pytest.approx(2.5e-9 + 0.5e-9 + np.arange(edges.size) * 10e-9, abs=1e-15)
    with pytest.raises(MeasurementError):
        behaviour.feedback_edges(time, cycles[::-1], 32, 0.0)


def test_settled_index_waits_for_slope_and_spread():
    k = np.arange(300)
    ringing = 50e-12 * np.exp(-k / 40) * np.cos(2 * np.pi * k / 60)
    found = behaviour.settled_index(ringing)
    assert found is not None
    window = ringing[found - 19:found + 1]
    assert abs(np.polyfit(np.arange(20), window, 1)[0]) < 0.1e-12
    assert np.ptp(window) < 2e-12
    assert behaviour.settled_index(0.2e-12 * k) is None


def test_reference_step_delays_later_edges_only():
    edges, source = behaviour.reference(5e-9, 100e-9, 4, 300e-12, 1.2)
    assert np.diff(edges)[:3] == pytest.approx([10e-9] * 3)
    assert edges[4] - edges[3] == pytest.approx(10.3e-9)
    assert edges[5] - edges[4] == pytest.approx(10e-9)
    assert source.startswith("vref ref 0 pwl(")


def test_pump_skew_makes_up_the_measured_offset():
    params = {"pump": {"vctrl": [1.0, 1.5], "up": [140e-6, 140e-6], "dn": [147e-6, 147e-6],
                       "charge": {"offset": 8e-12, "overlap": 0.5e-9}}}
    up, dn, skew = behaviour.pump_values(params, 1.2)
    own = 0.5e-9 * (147 / 140 - 1)
    assert own == pytest.approx(25e-12)
    assert skew == pytest.approx(8e-12 - 25e-12)


# Step response figures of the bench

def test_response_figures_of_a_damped_step():
    k = np.arange(200)
    response = -np.exp(-k / 20) * np.cos(2 * np.pi * k / 80)
    overshoot, settle = bench.response_figures(response)
    assert overshoot == pytest.approx(np.max(response))
    assert np.all(np.abs(response[settle:]) <= 0.1)
    assert abs(response[settle - 1]) > 0.1
    with pytest.raises(MeasurementError):
        bench.response_figures(-np.ones(50))
