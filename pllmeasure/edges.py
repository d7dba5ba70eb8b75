"""Edges, frequency, duty cycle and phase spacing"""
import numpy as np

from .checks import count, increasing, number, regular, samples, waveform, window
from .errors import MeasurementError

EDGES = ("rise", "fall", "both")
PHASES = 10


def crossings(t, v, level, edge="rise"):
    """Linearly interpolated times where v crosses level.

    A rising crossing goes from below level to level or above, a falling one from level or
    above to below. For a differential signal pass vp - vn with level 0. Raises when there
    is no crossing of the kind asked for.
    """
    t, v = waveform(t, v)
    level = number("level", level)
    if edge not in EDGES:
        raise MeasurementError(f"edge must be one of {', '.join(EDGES)}, not {edge!r}")
    above = v >= level
    found = []
    if edge in ("rise", "both"):
        found.append(np.flatnonzero(~above[:-1] & above[1:]))
    if edge in ("fall", "both"):
        found.append(np.flatnonzero(above[:-1] & ~above[1:]))
    index = np.sort(np.concatenate(found))
    if index.size == 0:
        raise MeasurementError(f"signal never crosses {level:g} ({edge}) between {t[0]:g} and {t[-1]:g}")
    fraction = (level - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def frequency(t, v, level=0, start=None, stop=None):
    """Mean frequency in Hz from the rising crossings inside [start, stop]."""
    t, v = waveform(t, v)
    start, stop = window(t, start, stop)
    edges = crossings(t, v, level, "rise")
    edges = edges[(edges >= start) & (edges <= stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising edges between {start:g} and {stop:g}, at least 3 needed")
    regular("rising edge", edges)
    return (edges.size - 1) / (edges[-1] - edges[0])


def duty_cycle(t, vp, vn, start=None, stop=None):
    """Mean duty cycle in % of vp - vn: high time over period, whole periods in [start, stop]."""
    t, vp = waveform(t, vp, "vp")
    t, vn = waveform(t, vn, "vn")
    start, stop = window(t, start, stop)
    difference = vp - vn
    rises = crossings(t, difference, 0.0, "rise")
    falls = crossings(t, difference, 0.0, "fall")
    rises = rises[(rises >= start) & (rises <= stop)]
    falls = falls[(falls >= start) & (falls <= stop)]
    if rises.size < 3:
        raise MeasurementError(f"{rises.size} rising edges between {start:g} and {stop:g}, at least 3 needed")
    regular("rising edge", rises)

    # Pair each period with its one falling edge
    slots = np.searchsorted(rises, falls, side="right")
    inside = (slots >= 1) & (slots < rises.size)
    per_period = np.bincount(slots[inside] - 1, minlength=rises.size - 1)
    if np.any(per_period != 1):
        bad = int(np.flatnonzero(per_period != 1)[0])
        raise MeasurementError(f"period starting at {rises[bad]:g} has {per_period[bad]} falling edges, "
                               f"1 expected (glitch or missing edge)")
    high = falls[inside] - rises[slots[inside] - 1]
    return 100.0 * high.sum() / (rises[-1] - rises[0])


def period_mean(t, vp, vn, start=None, stop=None):
    """Mean of vp - vn in V over the whole periods between its first and last rising zero crossing in [start, stop].

    This is the DC level that a low-pass filter of vp - vn settles to, read without the filter. It needs
    at least one whole period.
    """
    t, vp = waveform(t, vp, "vp")
    t, vn = waveform(t, vn, "vn")
    start, stop = window(t, start, stop)
    difference = vp - vn
    rises = crossings(t, difference, 0.0, "rise")
    rises = rises[(rises >= start) & (rises <= stop)]
    if rises.size < 2:
        raise MeasurementError(f"{rises.size} rising edges between {start:g} and {stop:g}, at least 2 needed")
    if rises.size > 2:
        regular("rising edge", rises)

    # Integrate from crossing to crossing, the ends interpolated onto the trace
    inside = (t > rises[0]) & (t < rises[-1])
    times = np.concatenate(([rises[0]], t[inside], [rises[-1]]))
    values = np.concatenate(([0.0], difference[inside], [0.0]))
    return float(np.trapezoid(values, times) / (rises[-1] - rises[0]))


def rise_time(t, v, start=None, stop=None, low=0.1, high=0.9):
    """Mean time in s from the low to the high share of the swing on rising edges inside [start, stop].

    The swing runs from the least to the largest value inside the window. Each rising crossing of the low
    level is paired with the next rising crossing of the high level, which must come before the next low
    crossing. It needs at least two such edges.
    """
    t, v = waveform(t, v)
    start, stop = window(t, start, stop)
    low, high = number("low", low), number("high", high)
    if not 0 < low < high < 1:
        raise MeasurementError(f"levels must satisfy 0 < low < high < 1, not {low:g} and {high:g}")
    inside = (t >= start) & (t <= stop)
    bottom, top = float(v[inside].min()), float(v[inside].max())
    if top <= bottom:
        raise MeasurementError(f"no swing between {start:g} and {stop:g}")
    lows = crossings(t, v, bottom + low * (top - bottom), "rise")
    highs = crossings(t, v, bottom + high * (top - bottom), "rise")
    lows = lows[(lows >= start) & (lows <= stop)]
    highs = highs[(highs >= start) & (highs <= stop)]
    slots = np.searchsorted(highs, lows)
    whole = slots < highs.size
    lows, ends = lows[whole], highs[slots[whole]]
    following = np.append(lows[1:], np.inf)
    if np.any(ends > following):
        raise MeasurementError("a rising edge reaches the low level twice before the high level (glitch)")
    if lows.size < 2:
        raise MeasurementError(f"{lows.size} whole rising edges between {start:g} and {stop:g}, at least 2 needed")
    return float(np.mean(ends - lows))


def sampled_ripple(t, v, instants, period, periods=2):
    """Ripple of v read at sampling instants, in the units of v.

    For each instant, v is averaged over the whole periods that end at it. Returns the largest
    deviation from that mean anywhere in those periods, which bounds the ripple that the instant
    can catch, and the largest deviation at the instants themselves.
    """
    t, v = waveform(t, v)
    period = number("period", period, positive=True)
    count("periods", periods)
    instants = increasing("instants", instants)
    span = periods * period
    if instants[0] - span < t[0] or instants[-1] > t[-1]:
        raise MeasurementError(f"the periods before the instants reach outside the trace "
                               f"({t[0]:g} to {t[-1]:g})")
    peak, at_instants = 0.0, 0.0
    for instant in instants:
        # Integrate over the whole periods, the ends interpolated onto the trace
        begin = instant - span
        inside = (t > begin) & (t < instant)
        times = np.concatenate(([begin], t[inside], [instant]))
        values = np.concatenate(([np.interp(begin, t, v)], v[inside], [np.interp(instant, t, v)]))
        mean = np.trapezoid(values, times) / span
        peak = max(peak, float(np.max(np.abs(values - mean))))
        at_instants = max(at_instants, abs(float(values[-1] - mean)))
    return peak, at_instants


def worst_duty_error(duties):
    """Index and signed error in % (duty - 50) of the duty cycle farthest from 50%; the first wins a tie."""
    values = samples("duty cycles", duties)
    if np.any((values <= 0) | (values >= 100)):
        raise MeasurementError("a duty cycle lies outside 0 to 100%")
    errors = values - 50.0
    worst = int(np.argmax(np.abs(errors)))
    return worst, float(errors[worst])


def pair_spacing_errors(edge_lists, period=None):
    """Worst signed spacing - T/10 in seconds of each adjacent pair of the ten phases.

    edge_lists holds the rising-edge times of phases 0, 36, ..., 324 degrees in that order.
    Entry k belongs to the pair of phase k and phase k+1, entry 9 to phase 324 and phase 0 of
    the next cycle. Each edge of phase k is paired with the edge of phase k+1 nearest to it plus
    T/10, and the entry is the error of largest magnitude over the cycles, positive where phase
    k+1 comes late. A pair that shares no cycle inside the lists gives NaN. T is the mean period
    of the phases unless given.
    """
    if edge_lists is None:
        raise MeasurementError("edge lists are missing")
    lists = list(edge_lists)
    if len(lists) != PHASES:
        raise MeasurementError(f"{len(lists)} edge lists given, {PHASES} phases needed")
    edges = [increasing(f"phase {k} edges", lists[k], minimum=3) for k in range(PHASES)]

    # Find the period
    periods = np.array([(e[-1] - e[0]) / (e.size - 1) for e in edges])
    period = periods.mean() if period is None else number("period", period, positive=True)
    for k, e in enumerate(edges):
        regular(f"phase {k} edge", e, period)

    # Compare each adjacent pair with T/10
    target = period / PHASES
    errors = np.full(PHASES, np.nan)
    for k in range(PHASES):
        here, after = edges[k], edges[(k + 1) % PHASES]
        expected = here + target
        usable = (expected >= after[0] - period / 2) & (expected <= after[-1] + period / 2)
        expected = expected[usable]
        if expected.size == 0:
            continue
        slot = np.clip(np.searchsorted(after, expected), 1, after.size - 1)
        nearest = np.where(np.abs(after[slot] - expected) < np.abs(after[slot - 1] - expected),
                           after[slot], after[slot - 1])
        deviation = nearest - expected
        errors[k] = float(deviation[np.argmax(np.abs(deviation))])
        if k < PHASES - 1 and expected.size < min(here.size, after.size) - 1:
            raise MeasurementError(f"phases {k} and {k + 1} share too few cycles")
    if np.all(np.isnan(errors)):
        raise MeasurementError("no adjacent pair of phases shares a cycle")
    return errors


def phase_spacing_error(edge_lists, period=None):
    """Worst |adjacent spacing - T/10| in seconds over the ten phases (see pair_spacing_errors)."""
    return float(np.nanmax(np.abs(pair_spacing_errors(edge_lists, period))))
