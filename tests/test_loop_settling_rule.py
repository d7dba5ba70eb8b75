"""Settling rule of the loop bench's settling run"""
import importlib.util
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent

# Load the bench's loop module by its path, because the model has a module of the same name
SPEC = importlib.util.spec_from_file_location("loop_bench", ROOT / "benches" / "loop.py")
loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(loop)

PS = 1e-12


def ringing(cycles, start=300 * PS, decay=25.0, offset=14 * PS):
    """A phase error that rings down from the release towards a static offset."""
    k = np.arange(cycles)
    return offset + start * np.exp(-k / decay) * np.cos(2 * np.pi * k / 60)


def chunked(errors, chunk):
    """The old rule's stopping edge: checked every `chunk` cycles on the windows that end at the newest edges."""
    size = loop.CYCLES + loop.SLOPE_WINDOWS
    while size <= errors.size:
        seen = errors[:size]
        slopes = [loop.settled_slope(seen[:seen.size - k]) for k in range(loop.SLOPE_WINDOWS)]
        if max(abs(s) for s in slopes) < loop.SLOPE_LIMIT:
            return size - 1
        size += chunk
    return None


# Stop at the first edge where the rule holds
def test_first_settled_edge_is_where_the_rule_first_holds():
    errors = ringing(400)
    found = loop.first_settled(errors)
    print(f"rule holds first at edge {found}")
    assert found is not None
    assert chunked(errors, 1) == found
    assert chunked(errors, 10) >= found
    for end in range(loop.CYCLES + loop.SLOPE_WINDOWS - 1, found):
        assert loop.first_settled(errors[:end + 1]) is None


# Advance no further than the rule needs
def test_cycles_needed_never_passes_the_first_settled_edge():
    errors = ringing(400)
    found = loop.first_settled(errors)
    seen = 0
    checks = 0
    while loop.first_settled(errors[:seen]) is None:
        seen += loop.cycles_needed(errors[:seen])
        checks += 1
    print(f"settled at edge {seen - 1} after {checks} checks")
    assert seen - 1 == found


# Keep the ten windows in a row
def test_one_calm_window_at_an_extreme_is_not_enough():
    errors = 100 * PS * np.sin(2 * np.pi * (np.arange(300) + 0.5) / 80)
    counts = loop.calm_windows(errors)
    print(f"longest run of calm windows: {max(counts)}")
    assert 0 < max(counts) < loop.SLOPE_WINDOWS
    assert loop.first_settled(errors) is None


def test_the_rule_needs_thirty_cycles():
    errors = np.full(60, 14 * PS)
    assert loop.first_settled(errors) == loop.CYCLES + loop.SLOPE_WINDOWS - 1
    assert loop.first_settled(errors[:loop.CYCLES + loop.SLOPE_WINDOWS - 1]) is None


def test_an_error_that_keeps_moving_never_settles():
    errors = 0.2 * PS * np.arange(300)
    assert loop.first_settled(errors) is None
    assert loop.cycles_needed(errors) == loop.SLOPE_WINDOWS


@pytest.mark.parametrize("seen, needed", [(0, 30), (5, 25), (29, 1)])
def test_cycles_needed_counts_the_missing_cycles(seen, needed):
    assert loop.cycles_needed(np.zeros(seen)) == needed
