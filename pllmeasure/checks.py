"""Input checks shared by the measurements"""
import numpy as np

from .errors import MeasurementError


def samples(name, values, minimum=1):
    """A finite one-dimensional float array with at least `minimum` entries."""
    if values is None:
        raise MeasurementError(f"{name} is missing")
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size < minimum:
        raise MeasurementError(f"{name} has {array.size} values, at least {minimum} needed")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds non-finite values")
    return array


def increasing(name, values, minimum=1):
    """Like samples(), and strictly increasing."""
    array = samples(name, values, minimum)
    if array.size > 1 and not np.all(np.diff(array) > 0):
        raise MeasurementError(f"{name} is not strictly increasing")
    return array


def waveform(t, v, name="v"):
    """Time and one signal of equal length, time strictly increasing."""
    t = increasing("time", t, minimum=2)
    v = samples(name, v, minimum=2)
    if v.size != t.size:
        raise MeasurementError(f"{name} has {v.size} points for {t.size} time points")
    return t, v


def number(name, value, positive=False):
    """A finite scalar."""
    if value is None:
        raise MeasurementError(f"{name} is missing")
    try:
        result = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number") from None
    if not np.isfinite(result):
        raise MeasurementError(f"{name} is not finite")
    if positive and result <= 0:
        raise MeasurementError(f"{name} must be positive, not {result:g}")
    return result


def count(name, value, minimum=1):
    """A whole number of at least `minimum`."""
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)):
        raise MeasurementError(f"{name} must be a whole number, not {value!r}")
    if value < minimum:
        raise MeasurementError(f"{name} must be at least {minimum}, not {value}")
    return int(value)


def window(t, start, stop):
    """A (start, stop) pair inside the time span, None meaning the span's end."""
    first, last = float(t[0]), float(t[-1])
    start = first if start is None else number("start", start)
    stop = last if stop is None else number("stop", stop)
    if start >= stop:
        raise MeasurementError(f"window start {start:g} is not before stop {stop:g}")
    # Allow rounding of the printed end time
    slack = 1e-6 * (last - first)
    if start < first - slack or stop > last + slack:
        raise MeasurementError(f"window {start:g} to {stop:g} leaves the data span {first:g} to {last:g}")
    return max(start, first), min(stop, last)


def regular(name, edges, period=None, spread=0.25):
    """Raise when an edge interval strays more than `spread` from the period (glitch or missing edge)."""
    steps = np.diff(edges)
    if period is None:
        period = (edges[-1] - edges[0]) / (edges.size - 1)
    if np.any(steps < (1 - spread) * period) or np.any(steps > (1 + spread) * period):
        raise MeasurementError(f"{name} intervals run from {steps.min():g} to {steps.max():g} s for a "
                               f"period of {period:g} s (glitch or missing edge)")
