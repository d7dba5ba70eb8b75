"""Phase-domain loop equations"""
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
import loop  # noqa: E402


def plain(icp=140e-6, kvco=0.9e9, n=32, r1=3.5e3, c1=90e-12, c2=1e-18, f_ref=1e15):
    return loop.Loop(icp, kvco, n, r1, c1, c2, f_ref)


def test_crossover_of_a_second_order_loop():
    # With no shunt capacitor and no sampling lag, |G| = K sqrt(1 + (w R1 C1)^2) / (w^2 C1)
    case = plain()
    k = case.icp * case.kvco * 2 * np.pi / (2 * np.pi * case.n)
    fc = loop.crossover(case)
    w = 2 * np.pi * fc
    assert k * np.sqrt(1 + (w * case.r1 * case.c1) ** 2) / (w ** 2 * case.c1) == pytest.approx(1, rel=1e-3)
    assert loop.phase_margin(case) == pytest.approx(np.degrees(np.arctan(w * case.r1 * case.c1)), abs=0.05)


def test_plan_figures():
    # The architecture's loop budget: about 2.2 MHz crossover and 62 degrees at N = 32
    case = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    assert 2.0e6 < loop.crossover(case) < 2.3e6
    assert 60 < loop.phase_margin(case) < 64


def test_sampling_lag_costs_phase():
    fast = plain(c2=4e-12)
    lagged = plain(c2=4e-12, f_ref=100e6)
    lost = loop.phase_margin(fast) - loop.phase_margin(lagged)
    assert lost == pytest.approx(360 * loop.crossover(lagged) / 200e6, abs=0.3)


def test_bandwidth_grows_with_gain_and_falls_with_ratio():
    low = loop.bandwidth(plain(c2=4e-12, kvco=0.45e9))
    high = loop.bandwidth(plain(c2=4e-12, kvco=1.8e9))
    assert high > 2 * low
    assert loop.bandwidth(plain(c2=4e-12, n=64)) < loop.bandwidth(plain(c2=4e-12))


def test_no_crossing_fails():
    with pytest.raises(ValueError):
        loop.crossover(plain(icp=1e-3), f=np.logspace(3, 4, 50))


def test_step_error_of_a_second_order_loop():
    # Without the shunt capacitor and the sampling lag, E(s) = -s / (s^2 + 2 zeta wn s + wn^2)
    case = plain(r1=1.5e3)
    k = case.icp * case.kvco / case.n
    wn = np.sqrt(k / case.c1)
    zeta = k * case.r1 / (2 * wn)
    wd = wn * np.sqrt(1 - zeta ** 2)
    times = np.linspace(0.05e-6, 3e-6, 40)
    known = -np.exp(-zeta * wn * times) * (np.cos(wd * times) - zeta * wn / wd * np.sin(wd * times))
    found = loop.step_error(case, times)
    print(f"zeta {zeta:.3f}, largest difference {np.max(np.abs(found - known)):.2e} of the step")
    assert np.max(np.abs(found - known)) < 2e-3


def test_step_error_starts_at_minus_one_and_returns():
    case = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    early, late = loop.step_error(case, [1e-9, 20e-6])
    assert early == pytest.approx(-1, abs=0.01)
    assert abs(late) < 1e-3


def test_step_error_slows_with_less_gain():
    fast = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    slow = loop.Loop(70e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    assert loop.step_error(slow, [0.1e-6])[0] < loop.step_error(fast, [0.1e-6])[0] - 0.05


def test_step_error_rejects_times_outside_its_span():
    case = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    with pytest.raises(ValueError):
        loop.step_error(case, [-1e-9])
    with pytest.raises(ValueError):
        loop.step_error(case, [1.0])


def test_feedback_delay_costs_phase():
    plain_case = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12)
    delayed = loop.Loop(140e-6, 0.9e9, 32, 3.5e3, 90e-12, 4e-12, delay=5e-9)
    lost = loop.phase_margin(plain_case) - loop.phase_margin(delayed)
    assert lost == pytest.approx(360 * loop.crossover(delayed) * 5e-9, abs=0.3)
