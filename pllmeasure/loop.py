"""Phase error and reference spur of the loop"""
import numpy as np

from .checks import count, increasing, number, regular, samples
from .errors import MeasurementError


def phase_errors(ref_edges, fb_edges, start=None, stop=None):
    """Phase error at each reference rising edge: (times, errors) with error = t_fb - t_ref.

    The error is positive when the feedback edge is late. Each reference edge inside
    [start, stop] is paired with the nearest feedback edge; a pairing further than half the
    reference period, a feedback edge used twice or an extra feedback edge fails.
    """
    ref = increasing("reference edges", ref_edges, minimum=2)
    fb = increasing("feedback edges", fb_edges, minimum=1)
    period = (ref[-1] - ref[0]) / (ref.size - 1)
    regular("reference edge", ref, period)

    # Select the reference edges
    keep = np.ones(ref.size, dtype=bool)
    if start is not None:
        keep &= ref >= number("start", start)
    if stop is not None:
        keep &= ref <= number("stop", stop)
    ref = ref[keep]
    if ref.size < 2:
        raise MeasurementError(f"{ref.size} reference edges in the window, at least 2 needed")

    # Pair with the nearest feedback edge
    slot = np.searchsorted(fb, ref)
    before = fb[np.clip(slot - 1, 0, fb.size - 1)]
    after = fb[np.clip(slot, 0, fb.size - 1)]
    use_after = np.abs(after - ref) < np.abs(before - ref)
    nearest = np.where(use_after, after, before)
    chosen = np.where(use_after, np.clip(slot, 0, fb.size - 1), np.clip(slot - 1, 0, fb.size - 1))
    errors = nearest - ref
    far = np.abs(errors) > period / 2
    if np.any(far):
        k = int(np.flatnonzero(far)[0])
        raise MeasurementError(f"no feedback edge within half a reference period of the reference edge "
                               f"at {ref[k]:g} (nearest {errors[k]:+g} s)")
    if np.unique(chosen).size != chosen.size:
        raise MeasurementError("one feedback edge pairs with two reference edges")
    spanned = np.count_nonzero((fb > ref[0] - period / 2) & (fb < ref[-1] + period / 2))
    if spanned != ref.size:
        raise MeasurementError(f"{spanned} feedback edges for {ref.size} reference edges in the window "
                               f"(extra or missing feedback edge)")
    return ref, errors


def _last_cycles(times, errors, cycles):
    times = increasing("times", times, minimum=1)
    errors = samples("errors", errors, minimum=1)
    if errors.size != times.size:
        raise MeasurementError(f"{errors.size} errors for {times.size} times")
    cycles = count("cycles", cycles)
    if errors.size < cycles:
        raise MeasurementError(f"{errors.size} reference cycles, the last {cycles} needed")
    return errors[-cycles:]


def hold_error(times, errors, cycles=20):
    """Largest |error| over the last `cycles` reference cycles, in the unit of errors."""
    return float(np.max(np.abs(_last_cycles(times, errors, cycles))))


def static_error(times, errors, cycles):
    """|Mean error| over the last `cycles` reference cycles: the static phase error."""
    return float(abs(np.mean(_last_cycles(times, errors, cycles))))


def ref_spur_dbc(edges, f_ref):
    """Reference spur in dBc at the oscillator output, from its rising-edge times.

    The phase deviation theta_k = 2 pi f0 (t_k - line), with the line fitted to t_k against
    k, is fitted by least squares with a sinusoid at f_ref plus a line. Its amplitude beta
    gives the narrow-band PM sideband 20 log10(beta / 2).
    """
    edges = increasing("oscillator edges", edges, minimum=8)
    f_ref = number("f_ref", f_ref, positive=True)
    regular("oscillator edge", edges)
    span = edges[-1] - edges[0]
    if span * f_ref < 3:
        raise MeasurementError(f"edges span {span * f_ref:.2f} reference periods, at least 3 needed")

    # Remove the mean period
    time = edges - edges[0]
    index = np.arange(edges.size, dtype=float)
    slope, offset = np.polyfit(index, time, 1)
    f0 = 1.0 / slope
    if f0 < 4 * f_ref:
        raise MeasurementError(f"oscillator at {f0:g} Hz is too slow to sample a {f_ref:g} Hz spur")
    theta = 2 * np.pi * f0 * (time - (slope * index + offset))

    # Fit a sinusoid at f_ref and a line
    angle = 2 * np.pi * f_ref * time
    basis = np.column_stack([np.cos(angle), np.sin(angle), np.ones_like(time), time / span])
    coefficients, _, rank, _ = np.linalg.lstsq(basis, theta, rcond=None)
    if rank < basis.shape[1]:
        raise MeasurementError("edge times do not resolve a sinusoid at the reference frequency")
    beta = float(np.hypot(coefficients[0], coefficients[1]))
    if not beta > 0:
        raise MeasurementError("spur amplitude is exactly zero, which no real waveform gives")
    return float(20 * np.log10(beta / 2))
