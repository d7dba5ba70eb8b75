"""Ring bench centre reads and presets"""
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.append(str(ROOT / "benches"))

import ring  # noqa: E402
from spicerun import SimulationError  # noqa: E402

CTX = SimpleNamespace(corner="tt", vdd=2.5, vddl=1.2, temp=27.0)
CENTRE = 1.25


def tuning(range_bit, band, vctrl, base=(2.70e9, 1.90e9)):
    return base[range_bit] * 1.062 ** band * (1 + 0.28 * (vctrl - CENTRE) - 0.005 * (vctrl - CENTRE) ** 2)


def setting(range_bit, band, controls=(0.85, 1.25, 1.65), base=(2.70e9, 1.90e9)):
    return {"range": range_bit, "band": band,
            "points": [{"vctrl": v, "freq": tuning(range_bit, band, v, base), "swing": 0.25, "current": 5e-3}
                       for v in controls]}


def test_chord_slope_equals_the_quadratic_slope_at_the_centre():
    whole = setting(0, 3)
    ends = setting(0, 3, (0.85, 1.65))
    print(f"quadratic {ring.kvco(whole, CENTRE) / 1e9:.6f} GHz/V, chord {ring.kvco(ends, CENTRE) / 1e9:.6f} GHz/V")
    assert ring.kvco(ends, CENTRE) == pytest.approx(ring.kvco(whole, CENTRE), rel=1e-12)
    assert ring.kvco(ends, CENTRE) == pytest.approx(0.28 * tuning(0, 3, CENTRE), rel=1e-12)


def test_ends_alone_give_no_slope_or_fit_away_from_the_centre():
    ends = setting(0, 3, (0.85, 1.65))
    with pytest.raises(SimulationError):
        ring.kvco(ends, 1.4)
    with pytest.raises(SimulationError):
        ring.quadratic(ends)


def test_centre_guess_follows_the_ends_and_the_rise():
    ends = setting(1, 2, (0.85, 1.65))
    guess = ring.centre_guess(ends)
    print(f"guess {guess / 1e9:.4f} GHz, true {tuning(1, 2, CENTRE) / 1e9:.4f} GHz")
    assert guess == pytest.approx(tuning(1, 2, CENTRE), rel=0.01)
    assert guess != pytest.approx(tuning(1, 2, CENTRE) * 1.062, rel=0.01)


def test_guessed_centre_reads_hold_the_nearest_setting_at_each_corner():
    for corner in ("tt", "slow", "fast"):
        ctx = SimpleNamespace(corner=corner, vdd=2.5, vddl=1.2, temp=27.0)
        wanted = ring.centre_reads(ctx, CENTRE)
        for target in ring.TARGETS:
            nearest = min(((r, b) for r in ring.RANGES for b in ring.BANDS),
                          key=lambda s: abs(np.log(ring.expected(ctx, *s, CENTRE) / target)))
            print(f"{corner} {target / 1e9:.1f} GHz: nearest guess {nearest}, centre reads {sorted(wanted)}")
            assert nearest in wanted
        assert len(wanted) < 16


def test_preset_refuses_a_close_setting_without_its_centre():
    target = np.sqrt(tuning(0, 2, CENTRE) * tuning(0, 3, CENTRE))
    settings = [setting(0, 2), setting(0, 3, (0.85, 1.65))]
    with pytest.raises(SimulationError):
        ring.preset(settings, target, CENTRE)
    assert ring.contenders(settings, target, CENTRE) == settings


def test_preset_ignores_a_far_setting_without_its_centre_in_either_order():
    near, far = setting(0, 2), setting(0, 5, (0.85, 1.65))
    target = tuning(0, 2, CENTRE) * 1.01
    for settings in ([near, far], [far, near]):
        best, control = ring.preset(settings, target, CENTRE)
        print(f"preset {ring.code_name(best)} at {control:.4f} V")
        assert best is near
        assert tuning(0, 2, control) == pytest.approx(target, rel=1e-9)


def test_preset_takes_the_nearer_centre_in_either_order():
    low, high = setting(0, 2), setting(0, 3)
    target = tuning(0, 2, CENTRE) * 1.025
    for settings in ([low, high], [high, low]):
        assert ring.preset(settings, target, CENTRE)[0] is low
    target = tuning(0, 3, CENTRE) / 1.025
    for settings in ([low, high], [high, low]):
        assert ring.preset(settings, target, CENTRE)[0] is high
