"""Sources and code drives of the buffer benches"""
import re
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from buf import code_drive, ring_clock  # noqa: E402
from spicerun import SimulationError  # noqa: E402

PERIOD = 312.5e-12


def pulses(text):
    """Each current source's (initial, pulsed, rise, width) from a source deck."""
    found = {}
    for name, low, high, _, rise, _, width, period in re.findall(
            r"(?m)^isrc(\w+) \w+ vss pulse\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text):
        assert float(period) == pytest.approx(PERIOD, rel=1e-6)
        found[name] = (low, high, float(rise), float(width))
    return found


# Set the duty of the ring-like source
@pytest.mark.parametrize("duty", [0.48, 0.5, 0.52])
def test_positive_side_is_high_for_the_duty(duty):
    print(f"source of {100 * duty:g}% duty")
    found = pulses(ring_clock(1 / PERIOD, "ap", "an", duty))
    low, high, rise, width = found["ap"]
    # Current pulled from the positive side pulls it low, so its low time is the pulse's
    assert (low, high) == ("0", "1m")
    assert found["an"][:2] == ("1m", "0")
    assert found["an"][2:] == (rise, width)
    assert rise == pytest.approx(0.37 * PERIOD, rel=1e-6)
    assert width + rise == pytest.approx((1 - duty) * PERIOD, rel=1e-6)


def test_duty_without_a_flat_top_fails():
    print("source of 30% duty with 37% ramps")
    with pytest.raises(SimulationError, match="no flat top"):
        ring_clock(1 / PERIOD, "ap", "an", 0.3)
    with pytest.raises(SimulationError, match="no flat top"):
        ring_clock(1 / PERIOD, "ap", "an", 0.7)


# Drive the trim bits
@pytest.mark.parametrize("code, sign, bits", [
    (0, None, [0, 0, 0, 0, 1]),
    (0, 0, [0, 0, 0, 0, 0]),
    (5, None, [1, 0, 1, 0, 1]),
    (-6, None, [0, 1, 1, 0, 0]),
    (-15, None, [1, 1, 1, 1, 0]),
])
def test_code_bits_through_inverters(code, sign, bits):
    print(f"code {code}, sign {sign}")
    text = code_drive(3, code, sign)
    # Each inverter input sits at the complement of its bit
    levels = dict(re.findall(r"(?m)^vcode3_(\d) code3_\d+n vss \{vddl\*(\d)\}$", text))
    assert [1 - int(levels[str(bit)]) for bit in range(5)] == bits
    assert len(re.findall(r"(?m)^xcode3_\d t3_\d code3_\dn vddl vss sg13g2_inv_1$", text)) == 5
