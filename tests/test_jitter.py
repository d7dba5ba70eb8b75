"""Jitter budget arithmetic"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import loop  # noqa: E402
import jitter  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402


def plan_loop():
    return loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)


# Integration

def test_flat_density_integrates_to_its_width():
    f = np.array([1e3, 1e9])
    density = np.full(2, 1e-12)
    expected = np.sqrt(1e-12 * (40e6 - 10e3)) / (2 * np.pi * 3.2e9)
    assert jitter.integrated_jitter(f, density, 3.2e9) == pytest.approx(expected, rel=1e-6)


def test_free_running_density_integrates_as_one_over_f_squared():
    # A white phase rate of 1e4 rad^2/s^2/Hz gives 1e4 / (2 pi f)^2, whose integral is 1e4 / (2 pi)^2 (1/f1 - 1/f2)
    f = jitter.log_grid(1e3, 1e9, 400)
    phase = jitter.free_running(np.full(f.size, 1e4), f)
    assert phase[0] / phase[-1] == pytest.approx(1e12, rel=1e-9)
    expected = np.sqrt(1e4 / (2 * np.pi) ** 2 * (1 / 10e3 - 1 / 40e6)) / (2 * np.pi * 3.2e9)
    assert jitter.integrated_jitter(f, phase, 3.2e9) == pytest.approx(expected, rel=2e-3)


def test_band_limits_are_kept():
    f = jitter.log_grid(1e3, 1e9, 400)
    phase = jitter.free_running(np.full(f.size, 1e4), f)
    wide = jitter.integrated_jitter(f, phase, 3.2e9, band=(1e3, 40e6))
    assert wide > 3 * jitter.integrated_jitter(f, phase, 3.2e9)


def test_spectrum_must_cover_the_band_and_be_positive():
    f = np.array([1e5, 1e9])
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(f, np.ones(2), 3.2e9)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(np.array([1e3, 1e9]), np.array([1.0, 0.0]), 3.2e9)
    with pytest.raises(MeasurementError):
        jitter.integrated_jitter(np.array([1e9, 1e3]), np.ones(2), 3.2e9)


def test_sampled_edges_hold_their_variance_up_to_half_the_rate():
    sigma = 1.5e-12
    f = jitter.log_grid(1.0, 50e6, 50)
    density = np.full(f.size, jitter.sampled_edges(sigma))
    assert jitter.integrated_jitter(f, density, 100e6, band=(1.0, 50e6)) == pytest.approx(sigma, rel=1e-6)


def test_single_sideband_is_half_the_density():
    assert jitter.single_sideband(2e-10) == pytest.approx(-100.0)


# Loop shaping

def test_oscillator_noise_passes_above_and_is_held_below_the_bandwidth():
    case = plan_loop()
    f = np.array([1e4, 1e9])
    out = jitter.shaped(case, "oscillator", f, np.ones(2))
    assert out[1] == pytest.approx(1.0, rel=1e-3)
    assert out[0] < 1e-6


def test_edge_noise_is_multiplied_by_the_ratio_in_band_and_cut_above():
    case = plan_loop()
    f = np.array([1e3, 1e9])
    out = jitter.shaped(case, "input", f, np.ones(2))
    assert out[0] == pytest.approx(32 ** 2, rel=1e-3)
    assert out[1] < 1e-3


def test_in_band_edge_jitter_reaches_the_output_as_time():
    # Inside the bandwidth the output follows the edges, so its time jitter equals theirs
    case = plan_loop()
    f = jitter.log_grid(10.0, 20e3, 200)
    density = jitter.shaped(case, "input", f, np.full(f.size, jitter.sampled_edges(1e-12)))
    share = np.sqrt((20e3 - 10.0) / 50e6)
    assert jitter.integrated_jitter(f, density, 3.2e9, band=(10.0, 20e3)) == pytest.approx(1e-12 * share, rel=1e-3)


def test_voltage_noise_peaks_near_the_loop_and_pump_noise_follows_the_filter():
    case = plan_loop()
    f = np.array([1e3, 3e6, 1e9])
    voltage = jitter.shaped(case, "voltage", f, np.ones(3))
    assert voltage[1] > voltage[0] and voltage[1] > voltage[2]
    current = jitter.shaped(case, "current", f, np.ones(3))
    s = 2j * np.pi * f
    assert current == pytest.approx(voltage * np.abs(case.filter(s)) ** 2, rel=1e-9)


def test_unknown_kind_fails():
    with pytest.raises(ValueError):
        jitter.shaped(plan_loop(), "supply", np.array([1e6]), np.ones(1))


# Impulse sensitivity function

def test_fourier_fit_recovers_a_known_isf():
    phases = (np.arange(24) + 0.3) / 24
    values = 0.2 + 1.5 * np.sin(2 * np.pi * phases) - 0.4 * np.cos(6 * np.pi * phases)
    coefficients = jitter.fourier_fit(phases, values)
    assert coefficients[0] == pytest.approx(0.2, abs=1e-12)
    assert coefficients[2] == pytest.approx(1.5, abs=1e-12)
    assert coefficients[5] == pytest.approx(-0.4, abs=1e-12)
    assert jitter.fourier_value(coefficients, 0.25)[0] == pytest.approx(0.2 + 1.5, abs=1e-12)


def test_fourier_fit_needs_enough_points_over_the_cycle():
    with pytest.raises(MeasurementError):
        jitter.fourier_fit(np.linspace(0, 0.9, 10), np.ones(10))
    with pytest.raises(MeasurementError):
        jitter.fourier_fit(np.linspace(0, 0.3, 24), np.ones(24))


def synthetic_edges(period, kicks, shifts, kinds=10, cycles=60):
    lists = []
    for kind in range(kinds):
        edges = 1e-9 + kind * period / kinds + period * np.arange(cycles)
        for kick, shift in zip(kicks, shifts):
            edges = edges + shift * (edges > kick)
        lists.append(edges)
    return lists


def test_phase_steps_recover_period_and_shifts():
    period = 312.5e-12
    kicks = 1e-9 + period * np.array([10.3, 13.45, 16.6, 19.8])
    shifts = np.array([0.4e-12, -0.25e-12, 0.1e-12, -0.6e-12])
    found, steps, residual = jitter.phase_steps(synthetic_edges(period, kicks, shifts), kicks, 15e-12, period)
    assert found == pytest.approx(period, rel=1e-9)
    assert steps == pytest.approx(shifts, abs=1e-16)
    assert residual < 1e-16


def test_phase_steps_fail_without_an_edge_after_a_kick():
    period = 312.5e-12
    kicks = 1e-9 + period * np.array([10.3, 59.5])
    with pytest.raises(MeasurementError):
        jitter.phase_steps(synthetic_edges(period, kicks, [1e-13, 1e-13]), kicks, 15e-12, period)


def test_kick_phases_follow_the_earlier_shifts():
    period = 100e-12
    kicks = np.array([1025e-12, 1350e-12])
    phases = jitter.kick_phases(kicks, 1000e-12, period, np.array([10e-12, 5e-12]))
    assert phases == pytest.approx([0.25, 0.4])


def test_node_weights_shift_the_isf_by_each_delay_and_half_a_period():
    period = 1.0
    coefficients = np.array([0.0, 0.0, 1.0])
    kicked = {"period": period, "coefficients": coefficients, "delays": [0.0, 0.1, 0.2, 0.3, 0.4]}
    weights = jitter.node_weights(kicked, 6)
    phase = 6 / jitter.BIAS_POINTS
    for k in range(5):
        assert weights[f"xosc.op{k}"] == pytest.approx(np.sin(2 * np.pi * (phase - 0.1 * k)))
        assert weights[f"xosc.on{k}"] == pytest.approx(-np.sin(2 * np.pi * (phase - 0.1 * k)))


def test_weighted_rate_is_the_mean_over_the_cycle():
    densities = np.array([[1.0, 4.0], [3.0, 0.0]])
    assert jitter.weighted_rate(densities) == pytest.approx([2.0, 2.0])
    with pytest.raises(MeasurementError):
        jitter.weighted_rate(np.array([[1.0, 2.0]]))


def test_raw_file_is_read_by_name_and_a_short_one_fails(tmp_path):
    text = ("Title: t\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: 3\nNo. Points: 2\nVariables:\n"
            "\t0\ttime\ttime\n\t1\tv(a)\tvoltage\n\t2\tv(x1.m)\tvoltage\nValues:\n"
            " 0\t1.0e-06\n\t0.5\n\t0.25\n\n 1\t2.0e-06\n\t0.6\n\t0.3\n")
    path = tmp_path / "r.raw"
    path.write_text(text)
    data = jitter.read_raw(path)
    assert data["time"] == pytest.approx([1e-6, 2e-6])
    assert data["v(x1.m)"] == pytest.approx([0.25, 0.3])
    path.write_text(text.replace("\t0.3\n", ""))
    with pytest.raises(MeasurementError):
        jitter.read_raw(path)
