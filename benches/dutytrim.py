"""Duty trim search rule"""
import math

BITS = 5
TOP = 1 << (BITS - 1)
FULL = (1 << BITS) - 1
MAGNITUDE_BITS = 4


class TrimError(ValueError):
    pass


def value_of(trial):
    """Signed trim value of an offset-binary trial code (16 is zero)."""
    if not 0 <= trial <= FULL:
        raise TrimError(f"trial code {trial} is outside 0..{FULL}")
    return trial - TOP


def stored(code_a, code_b):
    """Signed value that the logic stores from the two searches' codes, a half rounded towards zero."""
    total = value_of(code_a) + value_of(code_b) + 1
    return -((-total) >> 1) if total < 0 else total >> 1


def buffer_bits(value):
    """The buffer's t0..t4 for a signed value: t0..t3 the magnitude, t4 = 1 for zero and above."""
    if not -TOP <= value < TOP:
        raise TrimError(f"trim value {value} is outside {-TOP}..{TOP - 1}")
    magnitude = abs(value) & ((1 << MAGNITUDE_BITS) - 1)
    return [(magnitude >> bit) & 1 for bit in range(MAGNITUDE_BITS)] + [int(value >= 0)]


def decision(mean_mv, trip_mv, swap):
    """The comparator's dec for the filtered mean of outp - outn and the trip point of that swap state, both in mV.

    With swap = 0 dec is 1 above the trip point; with swap = 1 the lines are exchanged, so dec is 1 below it.
    """
    for name, number in (("mean", mean_mv), ("trip point", trip_mv)):
        if number is None or not math.isfinite(number):
            raise TrimError(f"{name} is {number}")
    if swap not in (0, 1):
        raise TrimError(f"swap must be 0 or 1, not {swap}")
    return int(mean_mv > trip_mv) if swap == 0 else int(mean_mv < trip_mv)


class Search:
    """One 5-step successive approximation in one swap state, as the logic runs it."""

    def __init__(self, swap):
        if swap not in (0, 1):
            raise TrimError(f"swap must be 0 or 1, not {swap}")
        self.swap = swap
        self.code = 0
        self.bit = TOP

    @property
    def done(self):
        return self.bit == 0

    def trial(self):
        if self.done:
            raise TrimError("the search has ended")
        return self.code | self.bit

    def decide(self, dec):
        """Keep the trial bit while the mean reads below the trip point; swap inverts dec."""
        if dec not in (0, 1):
            raise TrimError(f"dec must be 0 or 1, not {dec}")
        if self.done:
            raise TrimError("the search has ended")
        if not (dec ^ self.swap):
            self.code |= self.bit
        self.bit >>= 1


def trim_all(read, trips_mv, buffers):
    """Both searches of every buffer, one read a step, and the stored values.

    read(values) sets each buffer to its signed value and returns each buffer's mean of outp - outn over
    whole periods (mV) and its duty (%). The first read at code zero serves as the first trial of both
    searches. The swap-0 searches then run to their end before the swap-1 searches, one trial of every
    buffer a read, and every decision compares a mean with the trip point of its swap state (mV).
    Returns the duty and mean at code zero, each buffer's two codes, its stored value and every
    search's trials as (value, mean) pairs.
    """
    searches = {swap: [Search(swap) for _ in range(buffers)] for swap in (0, 1)}
    trials = {swap: [[] for _ in range(buffers)] for swap in (0, 1)}
    means, untrimmed = read([0] * buffers)
    check_reads(means, untrimmed, buffers)
    for swap in (0, 1):
        for k, (run, mean) in enumerate(zip(searches[swap], means)):
            trials[swap][k].append((0, float(mean)))
            run.decide(decision(mean, trips_mv[swap], swap))
    for swap in (0, 1):
        while not searches[swap][0].done:
            values = [value_of(run.trial()) for run in searches[swap]]
            means, duties = read(values)
            check_reads(means, duties, buffers)
            for k, (run, value, mean) in enumerate(zip(searches[swap], values, means)):
                trials[swap][k].append((value, float(mean)))
                run.decide(decision(mean, trips_mv[swap], swap))
    codes = [(a.code, b.code) for a, b in zip(searches[0], searches[1])]
    return {"untrimmed": list(untrimmed), "untrimmed_means": [trial[0][1] for trial in trials[0]], "codes": codes,
            "stored": [stored(a, b) for a, b in codes], "trials": trials}


def check_reads(means, duties, buffers):
    if len(means) != buffers or len(duties) != buffers:
        raise TrimError(f"a read gave {len(means)} means and {len(duties)} duties for {buffers} buffers")


def one_code_steps(trials):
    """Each search's one-code step of the mean (mV a code) from its last two trials, which are one code apart."""
    steps = []
    for swap in (0, 1):
        for k, searched in enumerate(trials[swap]):
            if len(searched) != BITS:
                raise TrimError(f"buffer {k}'s swap-{swap} search holds {len(searched)} trials, not {BITS}")
            (before, first), (after, second) = searched[-2:]
            if abs(after - before) != 1:
                raise TrimError(f"buffer {k}'s swap-{swap} search ends on {before:+d} and {after:+d}, "
                                "not one code apart")
            steps.append(abs(second - first))
    return steps


def trip_steps(trips_mv, steps):
    """The comparator's raw offset in trim steps: the larger |trip point| over the smallest one-code step."""
    smallest = min(steps)
    if not math.isfinite(smallest) or smallest <= 0:
        raise TrimError(f"a one-code step of the mean is {smallest} mV")
    for trip in trips_mv:
        if trip is None or not math.isfinite(trip):
            raise TrimError(f"trip point is {trip}")
    return max(abs(trip) for trip in trips_mv) / smallest
