"""Band overlap and coverage"""
import numpy as np

from .checks import number
from .errors import MeasurementError


def _bands(bands, minimum):
    if bands is None:
        raise MeasurementError("bands are missing")
    result = []
    for position, band in enumerate(bands):
        try:
            low, high = band
        except (TypeError, ValueError):
            raise MeasurementError(f"band {position} is not an (fmin, fmax) pair: {band!r}") from None
        low = number(f"band {position} fmin", low, positive=True)
        high = number(f"band {position} fmax", high, positive=True)
        if low >= high:
            raise MeasurementError(f"band {position} has fmin {low:g} not below fmax {high:g}")
        result.append((low, high))
    if len(result) < minimum:
        raise MeasurementError(f"{len(result)} bands given, at least {minimum} needed")
    return sorted(result)


def overlap_min_pct(bands):
    """Smallest overlap of bands adjacent in frequency, in % of the upper band's fmin.

    Bands are sorted by fmin; each neighbour pair gives (fmax_lower - fmin_upper) / fmin_upper
    x 100. A negative result is a gap.
    """
    ordered = _bands(bands, 2)
    overlaps = [(lower[1] - upper[0]) / upper[0] * 100 for lower, upper in zip(ordered, ordered[1:])]
    return float(min(overlaps))


def coverage(bands, low, high):
    """True when the union of the bands covers [low, high]."""
    ordered = _bands(bands, 1)
    low = number("low", low, positive=True)
    high = number("high", high, positive=True)
    if low >= high:
        raise MeasurementError(f"low {low:g} is not below high {high:g}")
    reached = low
    for fmin, fmax in ordered:
        if fmin > reached:
            return False
        reached = max(reached, fmax)
        if reached >= high:
            return True
    return False
