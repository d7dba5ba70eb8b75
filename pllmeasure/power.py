"""Supply power"""
import numpy as np

from .checks import increasing, number, waveform, window
from .errors import MeasurementError


def _average(t, v, start, stop):
    """Time-weighted mean of v over [start, stop] by the trapezoid rule."""
    inside = (t > start) & (t < stop)
    times = np.concatenate([[start], t[inside], [stop]])
    values = np.concatenate([[np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]])
    area = np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2
    return area / (stop - start)


def _group(values):
    """A list of per-supply entries from one waveform or a sequence of them."""
    if isinstance(values, np.ndarray):
        return [values] if values.ndim == 1 else list(values)
    try:
        return list(values)
    except TypeError:
        raise MeasurementError(f"expected a sequence of supply entries, not {values!r}") from None


def power_mw(t, currents, volts, start, stop):
    """Average power in mW delivered by the supplies over [start, stop].

    currents is one waveform or a list of them, one a supply, as ngspice gives i(vsource):
    positive into the source's positive terminal, so a supply that delivers power has a
    negative current. volts is one voltage or a list of them, each a number or a waveform.
    Power = -mean(sum V I).
    A negative result (the supplies absorbing power) fails as a sign slip.
    """
    if currents is None or volts is None:
        raise MeasurementError("supply currents or voltages are missing")
    if start is None or stop is None:
        raise MeasurementError("power needs an explicit start and stop")
    currents = _group(currents)
    volts = [volts] if np.isscalar(volts) else _group(volts)
    if not currents:
        raise MeasurementError("no supply current given")
    if len(currents) != len(volts):
        raise MeasurementError(f"{len(currents)} supply currents for {len(volts)} supply voltages")
    t = increasing("time", t, minimum=2)
    start, stop = window(t, start, stop)
    total = np.zeros_like(t)
    for k, (current, volt) in enumerate(zip(currents, volts)):
        t, current = waveform(t, current, f"current {k}")
        if np.ndim(volt) == 0:
            volt = number(f"voltage {k}", volt)
        else:
            t, volt = waveform(t, volt, f"voltage {k}")
        total += volt * current
    power = -_average(t, total, start, stop) * 1e3
    if power <= 0:
        raise MeasurementError(f"supplies absorb {-power:g} mW; pass i(vsource) as ngspice gives it")
    return float(power)
