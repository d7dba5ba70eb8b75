"""Trim code sweeps"""
import numpy as np

from .checks import increasing, samples
from .errors import MeasurementError


class NoBracket(MeasurementError):
    """The mean does not change sign between the codes given; direction is +1 when the null lies above them."""

    def __init__(self, message, direction):
        super().__init__(message)
        self.direction = direction


def null_crossing(codes, means, duties):
    """Code where the mean crosses zero, and the duty there, each interpolated linearly between two codes.

    codes are ascending trim codes, and means (V) and duties (%) the readings at each code. The mean must
    rise with the code: it must go from below zero to zero or above exactly once, between two neighbouring
    entries, and never fall. Returns (null code, duty at the null, mean step per code at the bracket).
    Raises NoBracket when every mean lies on one side of zero.
    """
    codes = increasing("codes", codes, minimum=2)
    means = samples("means", means, minimum=2)
    duties = samples("duties", duties, minimum=2)
    for name, values in (("means", means), ("duties", duties)):
        if values.size != codes.size:
            raise MeasurementError(f"{values.size} {name} for {codes.size} codes")
    if np.any(np.diff(means) <= 0):
        bad = int(np.flatnonzero(np.diff(means) <= 0)[0])
        raise MeasurementError(f"the mean does not rise from code {codes[bad]:g} to {codes[bad + 1]:g} "
                               f"({means[bad]:g} to {means[bad + 1]:g} V)")
    if means[-1] < 0:
        raise NoBracket(f"the mean stays below zero up to code {codes[-1]:g} ({means[-1]:g} V)", +1)
    if means[0] >= 0:
        raise NoBracket(f"the mean stays at or above zero down to code {codes[0]:g} ({means[0]:g} V)", -1)

    # Interpolate inside the bracket
    upper = int(np.flatnonzero(means >= 0)[0])
    lower = upper - 1
    fraction = -means[lower] / (means[upper] - means[lower])
    span = codes[upper] - codes[lower]
    null = codes[lower] + fraction * span
    duty = duties[lower] + fraction * (duties[upper] - duties[lower])
    step = (means[upper] - means[lower]) / span
    return float(null), float(duty), float(step)
