"""Duty trim search rule"""
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
from dutytrim import (Search, TrimError, buffer_bits, decision, one_code_steps, stored, trim_all,  # noqa: E402
                      trip_steps, value_of)


def search(swap, mean, trip):
    """Run one search against a plant whose mean (mV) is a function of the signed trim value."""
    print(f"search swap {swap}, trip {trip:+.2f} mV")
    run = Search(swap)
    while not run.done:
        run.decide(decision(mean(value_of(run.trial())), trip, swap))
    return run.code


def linear(at_zero, step):
    return lambda value: at_zero + step * value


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
    plant = linear(-11.4, 2.4)
    code_a = search(0, plant, 0.0)
    code_b = search(1, plant, 0.0)
    assert (value_of(code_a), value_of(code_b)) == (4, 4)
    assert stored(code_a, code_b) == 4


# Cancel an offset that moves the two searches apart
def test_search_cancels_offset():
    plant = linear(-11.4, 2.4)
    code_a = search(0, plant, 6.0)
    code_b = search(1, plant, -6.0)
    assert (value_of(code_a), value_of(code_b)) == (7, 2)
    assert stored(code_a, code_b) == 5
    assert abs(plant(stored(code_a, code_b))) < 2.4


# Follow the sign of the plant
def test_search_follows_sign():
    assert value_of(search(0, linear(+18.6, 2.4), 0.0)) == -8
    assert value_of(search(1, linear(+18.6, 2.4), 0.0)) == -8
    assert value_of(search(0, linear(-18.6, 2.4), 0.0)) == 7


# Saturate at the ends of the range
def test_search_saturates():
    assert value_of(search(0, linear(-120.0, 2.4), 0.0)) == 15
    assert value_of(search(1, linear(+120.0, 2.4), 0.0)) == -16


# Decide as the comparator does in each swap state
def test_decision_swap_states():
    assert decision(16.5, 16.3, 0) == 1
    assert decision(16.1, 16.3, 0) == 0
    assert decision(-17.0, -16.9, 1) == 1
    assert decision(-16.8, -16.9, 1) == 0
    assert decision(3.0, -16.9, 1) == 0


# Reject garbled input
@pytest.mark.parametrize("args", [(float("nan"), 0.0, 0), (0.1, None, 0), (0.1, 0.0, 2), (float("inf"), 0.0, 1)])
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
    """Ten buffers read as the bench reads them: every buffer's mean (mV) and duty (%) at once.

    The duty follows its own plant, so a search that decided on the duty would end elsewhere.
    """

    def __init__(self, means, duties=None):
        self.means = means
        self.duties = duties or [linear(0.0, 0.4)] * len(means)
        self.reads = []

    def __call__(self, values):
        self.reads.append(list(values))
        return ([mean(value) for mean, value in zip(self.means, values)],
                [50.0 + duty(value) for duty, value in zip(self.duties, values)])


PLANTS = [linear(-11.4, 2.4), linear(4.8, 1.7), linear(18.6, 2.4), linear(-120.0, 2.4), linear(0.0, 2.8)]


# Reach the codes of the single searches, nine reads in all
@pytest.mark.parametrize("trips", [(0.0, 0.0), (6.0, -6.0), (16.3, -16.9), (-10.3, 9.7)])
def test_trim_all_matches_single_searches(trips):
    bench = Bench(PLANTS)
    result = trim_all(bench, trips, len(PLANTS))
    print(f"trips {trips}: codes {result['codes']}, stored {result['stored']}")
    assert len(bench.reads) == 9
    assert bench.reads[0] == [0] * len(PLANTS)
    for plant, codes, value in zip(PLANTS, result["codes"], result["stored"]):
        single = tuple(search(swap, plant, trips[swap]) for swap in (0, 1))
        assert codes == single
        assert value == stored(*single)
    assert result["untrimmed"] == [50.0] * len(PLANTS)
    assert result["untrimmed_means"] == [plant(0) for plant in PLANTS]


# Decide on the mean, which also carries the trim's DC shift, never on the duty
def test_trim_all_decides_on_the_mean():
    # make duty-serial at tt, seed 1: about 7.3 mV a step at the detector against 0.485% of duty
    mean, duty = linear(3.09, 7.3), linear(0.35, 0.485)
    result = trim_all(Bench([mean], [duty]), (16.43, -16.93), 1)
    print(f"codes {result['codes']}")
    assert [value_of(code) for code in result["codes"][0]] == [1, -3]
    assert result["stored"] == [0]
    # A different duty plant leaves the codes as they are
    assert trim_all(Bench([mean], [linear(-3.0, 0.2)]), (16.43, -16.93), 1)["codes"] == result["codes"]


# Read the swap-0 trials of every buffer before any swap-1 trial
def test_trim_all_runs_swap_states_in_turn():
    bench = Bench([linear(18.6, 2.4)] * 3)
    trim_all(bench, (0.0, 0.0), 3)
    print(f"reads {bench.reads}")
    assert [read[0] for read in bench.reads] == [0, -8, -4, -6, -7, -8, -4, -6, -7]


# Keep every trial with its mean, code zero first in both swap states
def test_trim_all_keeps_the_trials():
    bench = Bench(PLANTS)
    result = trim_all(bench, (16.3, -16.9), len(PLANTS))
    for swap in (0, 1):
        for plant, trials in zip(PLANTS, result["trials"][swap]):
            assert len(trials) == 5
            assert trials[0] == (0, plant(0))
            assert all(mean == pytest.approx(plant(value)) for value, mean in trials)


# Refuse a read that misses a buffer or a mean that is not a number
def test_trim_all_rejects_garbled_reads():
    with pytest.raises(TrimError):
        trim_all(lambda values: ([0.0] * 4, [50.0] * 5), (0.0, 0.0), 5)
    with pytest.raises(TrimError):
        trim_all(Bench([lambda value: float("nan")]), (0.0, 0.0), 1)


# Take each search's last two trials as its one-code step
def test_one_code_steps_follow_the_plants():
    result = trim_all(Bench(PLANTS), (16.3, -16.9), len(PLANTS))
    steps = one_code_steps(result["trials"])
    print(f"steps {steps}")
    assert steps == pytest.approx([2.4, 1.7, 2.4, 2.4, 2.8] * 2)
    assert trip_steps((16.3, -16.9), steps) == pytest.approx(16.9 / 1.7)


# Measure the step on a plant that bends, where only the last two trials give it
def test_one_code_steps_read_the_end_of_the_search():
    bent = lambda value: 3.0 * value + (20.0 if value >= 4 else 0.0)  # noqa: E731
    result = trim_all(Bench([bent]), (0.5, 0.5), 1)
    assert [value_of(code) for code in result["codes"][0]] == [0, 0]
    assert one_code_steps(result["trials"]) == pytest.approx([3.0, 3.0])


# Refuse a search that does not end one code apart and a step of nothing
def test_trip_steps_reject_bad_input():
    trials = {0: [[(0, 1.0), (-8, -9.0), (-4, -5.0), (-6, -7.0), (-4, -5.0)]], 1: [[(0, 1.0)] * 5]}
    with pytest.raises(TrimError, match="one code apart"):
        one_code_steps(trials)
    with pytest.raises(TrimError, match="trials"):
        one_code_steps({0: [[(0, 1.0)] * 4], 1: [[(0, 1.0)] * 5]})
    with pytest.raises(TrimError):
        trip_steps((16.3, -16.9), [2.4, 0.0])
    with pytest.raises(TrimError):
        trip_steps((float("nan"), -16.9), [2.4])
