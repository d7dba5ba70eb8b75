"""Tests of the null of a trim code sweep"""
import numpy as np
import pytest

from pllmeasure import MeasurementError, NoBracket, null_crossing

CODES = [2, 3, 4, 5, 6]


def sweep(null, step=2.8e-3, duty_step=0.46, duty_at_null=50.01):
    """Means (V) and duties (%) of a buffer whose mean and duty are both linear in the code."""
    codes = np.array(CODES, dtype=float)
    return step * (codes - null), duty_at_null + duty_step * (codes - null)


# Find the null
@pytest.mark.parametrize("null", [4.3, 2.05, 5.99])
def test_null_between_two_codes(null):
    print(f"null at code {null}")
    means, duties = sweep(null)
    code, duty, step = null_crossing(CODES, means, duties)
    assert code == pytest.approx(null, abs=1e-12)
    assert duty == pytest.approx(50.01, abs=1e-12)
    assert step == pytest.approx(2.8e-3, rel=1e-12)


def test_null_on_a_code_takes_that_code():
    print("null exactly on code 3")
    means, duties = sweep(3.0)
    means[1] = 0.0
    code, duty, _ = null_crossing(CODES, means, duties)
    assert code == 3.0
    assert duty == pytest.approx(duties[1], abs=1e-12)


def test_bent_sweep_interpolates_inside_its_bracket_only():
    print("uneven steps")
    means = np.array([-5.0, -3.0, -1.0, 3.0, 4.0]) * 1e-3
    duties = np.array([49.0, 49.4, 49.8, 50.6, 50.8])
    code, duty, step = null_crossing(CODES, means, duties)
    assert code == pytest.approx(4.25, abs=1e-12)
    assert duty == pytest.approx(50.0, abs=1e-12)
    assert step == pytest.approx(4e-3, rel=1e-12)


def test_codes_with_gaps():
    print("codes 0, 4, 8")
    code, duty, step = null_crossing([0, 4, 8], [-6e-3, -2e-3, 2e-3], [48.8, 49.6, 50.4])
    assert code == pytest.approx(6.0, abs=1e-12)
    assert duty == pytest.approx(50.0, abs=1e-12)
    assert step == pytest.approx(1e-3, rel=1e-12)


# Refuse sweeps without a single rising null
def test_no_bracket_says_which_way():
    print("every mean on one side")
    means, duties = sweep(9.0)
    with pytest.raises(NoBracket, match="below zero up to code 6") as below:
        null_crossing(CODES, means, duties)
    assert below.value.direction == +1
    means, duties = sweep(-1.0)
    with pytest.raises(NoBracket, match="at or above zero down to code 2") as above:
        null_crossing(CODES, means, duties)
    assert above.value.direction == -1
    assert isinstance(above.value, MeasurementError)


def test_falling_mean_fails():
    print("trim sign swapped: the mean falls with the code")
    means, duties = sweep(4.3)
    with pytest.raises(MeasurementError, match="does not rise from code 2 to 3"):
        null_crossing(CODES, -means, duties)


def test_mean_that_turns_back_fails():
    print("mean rises, falls, rises")
    means = np.array([-3.0, 1.0, -1.0, 2.0, 4.0]) * 1e-3
    with pytest.raises(MeasurementError, match="does not rise from code 3 to 4"):
        null_crossing(CODES, means, np.linspace(49, 51, 5))


def test_codes_out_of_order_fail():
    print("codes listed downwards")
    means, duties = sweep(4.3)
    with pytest.raises(MeasurementError, match="not strictly increasing"):
        null_crossing(CODES[::-1], means[::-1], duties[::-1])


@pytest.mark.parametrize("codes, means, duties, message", [
    (CODES, None, [50.0] * 5, "means is missing"),
    (None, [0.0] * 5, [50.0] * 5, "codes is missing"),
    (CODES, [-1e-3, np.nan, 0.0, 1e-3, 2e-3], [50.0] * 5, "non-finite"),
    (CODES, [-1e-3, 0.0, 1e-3, 2e-3, 3e-3], [50.0, 50.0, "x", 50.0, 50.0], "not numeric"),
    (CODES, [-1e-3, 0.0, 1e-3, 2e-3], [50.0] * 5, "4 means for 5 codes"),
    (CODES, [-1e-3, 0.0, 1e-3, 2e-3, 3e-3], [50.0] * 4, "4 duties for 5 codes"),
    ([3], [0.0], [50.0], "at least 2"),
    ([], [], [], "at least 2"),
])
def test_missing_or_garbled_input_fails(codes, means, duties, message):
    print(f"bad input: {message}")
    with pytest.raises(MeasurementError, match=message):
        null_crossing(codes, means, duties)
