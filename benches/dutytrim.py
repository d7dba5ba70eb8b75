"""Duty trim search rule"""
import math

BITS = 5
TOP = 1 << (BITS - 1)
FULL = (1 << BITS) - 1
MAGNITUDE_BITS = 4
MIN_SWING = 0.05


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


def decision(duty_error, trip, swap):
    """The comparator's dec for a duty error and the trip point of that swap state, both in % of duty.

    With swap = 0 dec is 1 above the trip point; with swap = 1 the lines are exchanged, so dec is 1 below it.
    """
    for name, number in (("duty error", duty_error), ("trip point", trip)):
        if number is None or not math.isfinite(number):
            raise TrimError(f"{name} is {number}")
    if swap not in (0, 1):
        raise TrimError(f"swap must be 0 or 1, not {swap}")
    return int(duty_error > trip) if swap == 0 else int(duty_error < trip)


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
        """Keep the trial bit while the duty reads below the trip point; swap inverts dec."""
        if dec not in (0, 1):
            raise TrimError(f"dec must be 0 or 1, not {dec}")
        if self.done:
            raise TrimError("the search has ended")
        if not (dec ^ self.swap):
            self.code |= self.bit
        self.bit >>= 1


def mv_per_pct(swing):
    """Detector input in mV for 1% of duty at a single-ended swing in V.

    The filtered difference at the detector is 2 x swing x (D - 0.5).
    """
    if swing is None or not math.isfinite(swing) or swing < MIN_SWING:
        raise TrimError(f"buffer swing {swing} V is too small to relate the trip point to duty")
    return 2 * swing * 1e3 / 100


def trim_all(read, trips_mv, buffers):
    """Both searches of every buffer, one read a step, and the stored values.

    read(values) sets each buffer to its signed value and returns each buffer's duty (%) and swing (V).
    The first read at code zero serves as the first trial of both searches. The swap-0 searches then
    run to their end before the swap-1 searches, one trial of every buffer a read, and each trip
    point (mV) becomes a duty offset through the swing of that read. Returns the duty and swing at
    code zero, each buffer's two codes and its stored value.
    """
    searches = {swap: [Search(swap) for _ in range(buffers)] for swap in (0, 1)}
    untrimmed, swings = read([0] * buffers)
    for swap in (0, 1):
        for run, duty, swing in zip(searches[swap], untrimmed, swings):
            run.decide(decision(duty - 50.0, trips_mv[swap] / mv_per_pct(swing), swap))
    for swap in (0, 1):
        while not searches[swap][0].done:
            duties, swings = read([value_of(run.trial()) for run in searches[swap]])
            for run, duty, swing in zip(searches[swap], duties, swings):
                run.decide(decision(duty - 50.0, trips_mv[swap] / mv_per_pct(swing), swap))
    codes = [(a.code, b.code) for a, b in zip(searches[0], searches[1])]
    return {"untrimmed": untrimmed, "codes": codes, "stored": [stored(a, b) for a, b in codes]}
