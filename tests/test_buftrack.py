"""Code choice of the buffer tracking bench"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from buftrack import next_code  # noqa: E402
from pllmeasure import MeasurementError  # noqa: E402


def readings(null, codes, step=2.8e-3):
    """Duty (%) and mean of outp - outn (V) at each code for a buffer whose null lies at the given code."""
    return {code: (50.0 + 0.46 * (code - null), step * (code - null)) for code in codes}


# Choose the next code
def test_bracket_of_neighbours_ends_the_search():
    print("null at 4.4, codes 4 and 5 read")
    assert next_code(48.0, readings(4.4, [4, 5])) is None
    assert next_code(48.0, readings(4.4, [2, 4, 5])) is None


def test_one_code_steps_toward_the_null():
    print("one code read, either side of the null")
    assert next_code(48.0, readings(4.4, [4])) == 5
    assert next_code(48.0, readings(3.6, [4])) == 3
    # A null three codes away is reached in one move
    assert next_code(52.0, readings(-2.3, [-5])) == -2


def test_two_codes_aim_at_the_bracket():
    print("two codes read below the null")
    assert next_code(48.0, readings(6.7, [3, 4])) == 7
    assert next_code(48.0, readings(6.2, [3, 4])) == 6


def test_bent_readings_aim_past_the_last_code():
    print("a mean that flattens below the null")
    found = {3: (49.0, -2e-3), 4: (49.5, -1e-3), 5: (49.8, -0.5e-3)}
    # A line through these puts the null near 5.7
    assert next_code(48.0, found) == 6
    bent = {4: (49.5, -3e-3), 5: (49.9, -0.2e-3), 6: (50.0, -0.1e-3)}
    assert next_code(48.0, bent) == 7


def test_falling_mean_fails():
    print("trim sign swapped")
    found = {code: (50.0 - 0.46 * (code - 4.4), -2.8e-3 * (code - 4.4)) for code in (4, 5)}
    with pytest.raises(MeasurementError, match="does not rise"):
        next_code(48.0, found)


def test_null_outside_the_range_fails():
    print("null beyond code 15")
    with pytest.raises(MeasurementError, match="outside the trim range"):
        next_code(48.0, readings(19.0, [4, 5]))
    with pytest.raises(MeasurementError, match="outside the trim range"):
        next_code(52.0, readings(-16.5, [-5]))
