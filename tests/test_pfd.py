"""Phase detector bench measurements"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import pfd  # noqa: E402
from pllmeasure import MeasurementError, crossings  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PS = 1e-12


def pwl_points(text):
    values = [float(word) for word in text[4:-1].split()]
    return np.array(values[0::2]), np.array(values[1::2])


def test_ramps_cross_half_at_their_centres():
    centres = [2e-9, 12e-9]
    time, level = pwl_points(pfd.ramps(centres, [50 * PS, 250 * PS], 1.2))
    rises = crossings(time, level, 0.6, "rise")
    falls = crossings(time, level, 0.6, "fall")
    assert rises == pytest.approx(centres, abs=1e-15)
    assert falls == pytest.approx([c + pfd.PERIOD / 2 for c in centres], abs=1e-15)
    slow = (time > 12e-9 - 200 * PS) & (time < 12e-9 + 200 * PS)
    assert np.ptp(time[slow]) == pytest.approx(250 * PS)


def test_inverted_ramps_fall_at_their_centres():
    time, level = pwl_points(pfd.ramps([2e-9], [40 * PS], 1.2, inverted=True))
    assert level[0] == pytest.approx(1.2)
    assert crossings(time, level, 0.6, "fall") == pytest.approx([2e-9], abs=1e-15)


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 0, 1]])
def test_zero_charge_of_a_line(order):
    skews = np.array([-20, 0, 20]) * PS
    charges = 150e-6 * (skews - 7 * PS)
    offset, slope = pfd.zero_charge(skews[order], charges[order])
    assert offset == pytest.approx(7 * PS)
    assert slope == pytest.approx(150e-6)


def test_zero_charge_uses_the_segment_that_brackets_it():
    skews = np.array([-20, 0, 20]) * PS
    charges = np.where(skews < 0, 170e-6 * skews, 140e-6 * skews) - 140e-6 * 5 * PS
    offset, slope = pfd.zero_charge(skews, charges)
    assert offset == pytest.approx(5 * PS)
    assert slope == pytest.approx(140e-6)


def test_zero_charge_extrapolates_from_the_nearer_end():
    skews = np.array([-10, 10]) * PS
    offset, _ = pfd.zero_charge(skews, 150e-6 * (skews - 12 * PS))
    assert offset == pytest.approx(12 * PS)


@pytest.mark.parametrize("charges", [[1e-15, -1e-15], [1e-15, 1e-15]])
def test_zero_charge_rejects_a_falling_or_flat_charge(charges):
    with pytest.raises(MeasurementError):
        pfd.zero_charge([-10 * PS, 10 * PS], charges)


def test_zero_charge_needs_two_points():
    with pytest.raises(MeasurementError):
        pfd.zero_charge([0.0], [1e-15])


def test_cycle_charges_of_known_pulses():
    time = np.linspace(0, 40e-9, 40001)
    current = np.zeros_like(time)
    for centre, amps in ((12e-9, 100e-6), (22e-9, -50e-6), (32e-9, 20e-6)):
        current[(time >= centre) & (time < centre + 100 * PS)] = amps
    charges = pfd.cycle_charges(time, current, [12e-9, 22e-9, 32e-9])
    assert charges == pytest.approx([10e-15, -5e-15, 2e-15], rel=2e-2)


def test_cycle_charges_reject_a_cycle_without_samples():
    time = np.linspace(0, 10e-9, 100)
    with pytest.raises(MeasurementError):
        pfd.cycle_charges(time, np.zeros_like(time), [30e-9])


def test_edge_near_finds_one_edge():
    edges = np.array([2e-9, 12.003e-9, 22e-9])
    assert pfd.edge_near(edges, 12e-9, "ref") == pytest.approx(12.003e-9)


@pytest.mark.parametrize("edges", [[2e-9, 22e-9], [11.9e-9, 12.1e-9]])
def test_edge_near_rejects_no_edge_or_two(edges):
    with pytest.raises(SimulationError):
        pfd.edge_near(np.array(edges), 12e-9, "ref")


def test_overlap_of_two_pulses():
    time = np.linspace(0, 20e-9, 200001)
    up = np.where((time > 10.0e-9) & (time < 10.6e-9), 1.2, 0.0)
    dn = np.where((time > 10.2e-9) & (time < 10.7e-9), 1.2, 0.0)
    wave = {"v(up)": up, "v(dn)": dn}
    assert pfd.overlap_of(time, wave, 0.6, 10e-9) == pytest.approx(0.4e-9, rel=1e-3)


def test_overlap_of_pulses_apart_fails():
    time = np.linspace(0, 20e-9, 20001)
    wave = {"v(up)": np.where(time < 10e-9, 1.2, 0.0), "v(dn)": np.where(time > 11e-9, 1.2, 0.0)}
    with pytest.raises(SimulationError):
        pfd.overlap_of(time, wave, 0.6, 10.5e-9)


def test_one_cycle_steps_along_the_gain():
    cycle = {"skew": 9 * PS, "charge": 150e-6 * 4 * PS}
    assert pfd.corrected(cycle, 150e-6) == pytest.approx(5 * PS)


def test_one_cycle_too_far_from_zero_charge_fails():
    cycle = {"skew": 0.0, "charge": 150e-6 * 30 * PS}
    with pytest.raises(MeasurementError):
        pfd.corrected(cycle, 150e-6)
