"""Duty trim search rule"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dutytrim import Search, TrimError, buffer_bits, decision, mv_per_pct, stored, trim_all, value_of  # noqa: E402


def search(swap, duty_error, trip):
    """Run one search against a plant whose duty error (%) is a function of the signed trim value."""
    print(f"search swap {swap}, trip {trip:+.2f}%")
    run = Search(swap)
    while not run.done:
        run.decide(decision(duty_error(value_of(run.trial())), trip, swap))
    return run.code


def linear(error_at_zero, step):
    return lambda value: error_at_zero + step * value


# Map values to the buffer's t0..t4
@pytest.mark.parametrize("value, bits", [(0, [0, 0, 0, 0, 1]), (5, [1, 0, 1, 0, 1]), (-3, [1, 1, 0, 0, 0]),
                                         (15, [1, 1, 1, 1, 1]), (-15, [1, 1, 1, 1, 0]), (-8, [0, 0, 0, 1, 0])])
def test_buffer_bits(value, bits):
    assert buffer_bits(value) == bits


# Average the two codes as the logic does
@pytest.mark.parametrize("code_a, code_b, value", [(0, 0, -15), (31, 31, 15), (16, 15, 0), (16, 16, 0),
                                                   (17, 16, 1), (15, 15, 0), (14, 15, -1), (23, 18, 5), (2, 9, -10)])
def test_stored_rounds_towards_zero(code_a, code_b, value):
    assert stored(code_a, code_b) == value
    assert stored(code_b, code_a) == value


# Find the code of a known plant without offset
def test_search_without_offset():
    plant = linear(-1.9, 0.4)
    code_a = search(0, plant, 0.0)
    code_b = search(1, plant, 0.0)
    assert (value_of(code_a), value_of(code_b)) == (4, 4)
    assert stored(code_a, code_b) == 4


# Cancel an offset that moves the two searches apart
def test_search_cancels_offset():
    plant = linear(-1.9, 0.4)
    code_a = search(0, plant, 1.0)
    code_b = search(1, plant, -1.0)
    assert (value_of(code_a), value_of(code_b)) == (7, 2)
    assert stored(code_a, code_b) == 5
    assert abs(plant(stored(code_a, code_b))) < 0.4


# Follow the sign of the plant
def test_search_follows_sign():
    assert value_of(search(0, linear(+3.1, 0.4), 0.0)) == -8
    assert value_of(search(1, linear(+3.1, 0.4), 0.0)) == -8
    assert value_of(search(0, linear(-3.1, 0.4), 0.0)) == 7


# Saturate at the ends of the range
def test_search_saturates():
    assert value_of(search(0, linear(-20.0, 0.4), 0.0)) == 15
    assert value_of(search(1, linear(+20.0, 0.4), 0.0)) == -16


# Invert dec in swap state 1
def test_decision_swap_states():
    assert decision(0.5, 0.2, 0) == 1
    assert decision(0.1, 0.2, 0) == 0
    assert decision(0.5, 0.2, 1) == 0
    assert decision(0.1, 0.2, 1) == 1


# Reject garbled input
@pytest.mark.parametrize("args", [(float("nan"), 0.0, 0), (0.1, None, 0), (0.1, 0.0, 2)])
def test_decision_rejects_garbled_input(args):
    with pytest.raises(TrimError):
        decision(*args)


def test_search_rejects_bad_use():
    run = Search(0)
    with pytest.raises(TrimError):
        run.decide(2)
    for _ in range(5):
        run.decide(0)
    with pytest.raises(TrimError):
        run.trial()
    with pytest.raises(TrimError):
        Search(3)
    with pytest.raises(TrimError):
        buffer_bits(16)
    with pytest.raises(TrimError):
        value_of(32)



class Bench:
    """Ten buffers with linear plants, read as the bench reads them: every buffer's duty and swing at once."""

    def __init__(self, plants, swing=0.3):
        self.plants, self.swing, self.reads = plants, swing, []

    def __call__(self, values):
        self.reads.append(list(values))
        return [50.0 + plant(value) for plant, value in zip(self.plants, values)], [self.swing] * len(values)


PLANTS = [linear(-1.9, 0.4), linear(0.8, 0.28), linear(3.1, 0.4), linear(-20.0, 0.4), linear(0.0, 0.47)]


# Reach the codes of the single searches, nine reads in all
@pytest.mark.parametrize("trips", [(0.0, 0.0), (6.0, -6.0), (16.3, -16.9), (-10.3, 9.7)])
def test_trim_all_matches_single_searches(trips):
    bench = Bench(PLANTS)
    result = trim_all(bench, trips, len(PLANTS))
    print(f"trips {trips}: codes {result['codes']}, stored {result['stored']}")
    assert len(bench.reads) == 9
    assert bench.reads[0] == [0] * len(PLANTS)
    for plant, codes, value in zip(PLANTS, result["codes"], result["stored"]):
        single = tuple(search(swap, plant, trips[swap] / mv_per_pct(0.3)) for swap in (0, 1))
        assert codes == single
        assert value == stored(*single)
    assert result["untrimmed"] == [50.0 + plant(0) for plant in PLANTS]


# Read the swap-0 trials of every buffer before any swap-1 trial
def test_trim_all_runs_swap_states_in_turn():
    bench = Bench([linear(3.1, 0.4)] * 3)
    trim_all(bench, (0.0, 0.0), 3)
    print(f"reads {bench.reads}")
    assert [read[0] for read in bench.reads] == [0, -8, -4, -6, -7, -8, -4, -6, -7]


# Convert the trip point through each read's own swing
def test_trim_all_uses_each_reads_swing():
    # 6 mV is 1% of duty at 300 mV and 2% at 150 mV
    assert trim_all(Bench([linear(1.5, 0.4)], 0.3), (6.0, 6.0), 1)["codes"][0][0] < 16
    assert trim_all(Bench([linear(1.5, 0.4)], 0.15), (6.0, 6.0), 1)["codes"][0][0] >= 16
    assert mv_per_pct(0.3) == pytest.approx(6.0)


# Refuse a collapsed swing
def test_trim_all_rejects_small_swing():
    with pytest.raises(TrimError):
        trim_all(Bench(PLANTS, swing=0.02), (0.0, 0.0), len(PLANTS))
    with pytest.raises(TrimError):
        mv_per_pct(float("nan"))
