"""Deck pieces of the behavioural loop with the control logic"""
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))

import fit  # noqa: E402
import logicloop  # noqa: E402
import ramp  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 10e-9
FIRST = 2.5e-9


def fitted(a0=3.0e9, a1=0.8e9, a2=-0.1e9, range_bit=0, band=0):
    return {"range": range_bit, "band": band, "vref": 1.25, "window": [0.85, 1.65], "coefficients": [a0, a1, a2],
            "points": [{"vctrl": v, "freq": a0, "swing": 0.25} for v in (0.85, 1.25, 1.65)]}


def parse(program):
    """Rows of a d_source file as (time, [bits])."""
    rows = []
    for line in program.splitlines():
        if line.startswith("*"):
            continue
        time, *states = line.split()
        rows.append((float(time), [int(state[0]) for state in states]))
    return rows


def test_reference_edges_are_exact():
    rows = parse(logicloop.reference_program(PERIOD, FIRST, 1e-6))
    rises = [t for t, bits in rows[1:] if bits == [1]]
    falls = [t for t, bits in rows[1:] if bits == [0]]
    assert rises[0] == pytest.approx(FIRST)
    assert np.allclose(np.diff(rises), PERIOD, rtol=0, atol=1e-18)
    assert np.allclose(np.array(falls) - np.array(rises), PERIOD / 2, rtol=0, atol=1e-18)


def test_bus_writes_come_half_a_cycle_before_their_edge():
    control = logicloop.control_word(28, logicloop.AUTO_RELOCK | logicloop.BAND_OVERRIDE)
    program, schedule = logicloop.bus_program(PERIOD, FIRST, [(logicloop.BAND, 0b1010), (logicloop.CTRL, control)],
                                              2e-6)
    rows = parse(program)
    writes = [(t, bits) for t, bits in rows if bits[1] == 1]
    assert len(writes) == 2
    address = lambda bits: int("".join(map(str, bits[2:6])), 2)  # noqa: E731
    data = lambda bits: int("".join(map(str, bits[6:])), 2)  # noqa: E731
    assert [address(bits) for _, bits in writes] == [logicloop.BAND, logicloop.CTRL]
    assert data(writes[1][1]) == 0b101011
    assert writes[1][0] + PERIOD / 2 == pytest.approx(schedule["enabled"])
    assert rows[0][1][0] == 1 and rows[1][1][0] == 0


def test_each_read_sample_lies_inside_its_address_slot():
    program, schedule = logicloop.bus_program(PERIOD, FIRST, [(logicloop.CTRL, logicloop.control_word(32))], 2e-6)
    rows = parse(program)
    times = np.array([t for t, _ in rows])
    addresses = [int("".join(map(str, bits[2:6])), 2) for _, bits in rows]
    for wanted, moment in schedule["slots"]:
        assert moment == pytest.approx(round(moment / PERIOD) * PERIOD)
        active = addresses[int(np.nonzero(times <= moment)[0][-1])]
        assert active == wanted
    resting = addresses[int(np.nonzero(times <= schedule["reads"])[0][-1])]
    assert resting == logicloop.STATUS


def test_the_last_write_must_start_the_sequence():
    with pytest.raises(SimulationError):
        logicloop.bus_program(PERIOD, FIRST, [(logicloop.CTRL, 1), (logicloop.BAND, 2)], 2e-6)


def test_trim_value_is_sign_and_magnitude():
    assert logicloop.trim_value(0b10011) == 3
    assert logicloop.trim_value(0b00011) == -3
    assert logicloop.trim_value(0b10000) == 0


def test_bank_needs_every_setting():
    fits = {fit.key(r, b): fitted(range_bit=r, band=b) for r in (0, 1) for b in range(8)}
    card = "\n".join(logicloop.bank_oscillator(fits, 0.26)["lines"])
    assert all(f"c0_{k}=" in card for k in range(16))
    del fits["1011"]
    with pytest.raises(SimulationError):
        logicloop.bank_oscillator(fits, 0.26)


def test_model_curve_continues_along_the_end_slope():
    band = fitted()
    assert ramp.curve(band, 1.25) == pytest.approx(3.0e9)
    slope = 0.8e9 + 2 * -0.1e9 * 0.4
    assert ramp.curve(band, 1.85) == pytest.approx(ramp.curve(band, 1.65) + slope * 0.2)


def test_lock_point_follows_the_temperature():
    cold, hot = fitted(3.0e9), fitted(2.7e9)
    v_cold = ramp.lock_point(cold, hot, -40, 3.0e9)
    v_hot = ramp.lock_point(cold, hot, 125, 3.0e9)
    assert v_cold == pytest.approx(1.25, abs=1e-9)
    assert ramp.curve(hot, v_hot) == pytest.approx(3.0e9, rel=1e-9)
    middle = ramp.lock_point(cold, hot, 42.5, 3.0e9)
    assert v_cold < middle < v_hot
    assert ramp.crossing_temperature(cold, hot, 3.0e9, 1.55) == pytest.approx(
        next(t for t in np.linspace(-40, 125, 331) if ramp.lock_point(cold, hot, t, 3.0e9) >= 1.55))
