"""Phase-domain loop equations"""
from dataclasses import dataclass

import numpy as np

F_REF = 100e6


@dataclass
class Loop:
    """Charge-pump loop: pump current icp (A), oscillator gain kvco (Hz/V), ratio n, filter r1 c1 c2.

    delay (s) is the feedback path's own delay, the divider chain's, on top of the detector's sampling lag.
    """
    icp: float
    kvco: float
    n: int
    r1: float
    c1: float
    c2: float
    f_ref: float = F_REF
    delay: float = 0.0

    # Filter impedance Z(s) = (1 + s R1 C1) / (s (C1 + C2) (1 + s R1 Cs)), Cs = C1 C2 / (C1 + C2)
    def filter(self, s):
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r1 * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r1 * series))

    # Oscillator phase per volt, 2 pi Kvco / s
    def oscillator(self, s):
        return 2 * np.pi * self.kvco / s

    # Hold of the sampled detector, half a reference period of delay, and the feedback path's delay
    def sampling(self, s):
        return np.exp(-s * (1 / (2 * self.f_ref) + self.delay))

    # Open loop G(s) = Icp / 2 pi x Z(s) x 2 pi Kvco / s / N, with the sampling lag
    def open_loop(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.icp / (2 * np.pi) * self.filter(s) * self.oscillator(s) / self.n * self.sampling(s)

    # Reference phase to divided phase, G / (1 + G)
    def closed_loop(self, f):
        g = self.open_loop(f)
        return g / (1 + g)

    # Oscillator phase noise to output, 1 / (1 + G)
    def oscillator_shaping(self, f):
        return 1 / (1 + self.open_loop(f))

    # Pump current noise (A) to output phase (rad), Z(s) 2 pi Kvco / s / (1 + G)
    def pump_shaping(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.filter(s) * self.oscillator(s) / (1 + self.open_loop(f))

    # Filter voltage noise (V) to output phase (rad), 2 pi Kvco / s / (1 + G)
    def voltage_shaping(self, f):
        s = 2j * np.pi * np.asarray(f, dtype=float)
        return self.oscillator(s) / (1 + self.open_loop(f))

    # Reference, detector and divider phase to output phase, N G / (1 + G)
    def input_shaping(self, f):
        return self.n * self.closed_loop(f)


def grid(low=1e3, high=1e9, points=4000):
    return np.logspace(np.log10(low), np.log10(high), points)


def crossover(loop, f=None):
    """Frequency where |G| falls through 1."""
    f = grid() if f is None else f
    magnitude = np.abs(loop.open_loop(f))
    below = np.nonzero(magnitude < 1)[0]
    if below.size == 0 or below[0] == 0:
        raise ValueError("the open loop does not cross unity gain inside the grid")
    k = below[0]
    return float(np.exp(np.interp(0.0, [np.log(magnitude[k]), np.log(magnitude[k - 1])],
                                  [np.log(f[k]), np.log(f[k - 1])])))


def phase_margin(loop, f=None):
    """180 degrees plus the open-loop phase at the crossover."""
    fc = crossover(loop, f)
    return float(180 + np.degrees(np.angle(loop.open_loop(fc))))


def bandwidth(loop, f=None):
    """Highest frequency where the closed-loop phase transfer is still within 3 dB of its DC value."""
    f = grid() if f is None else f
    magnitude = np.abs(loop.closed_loop(f))
    inside = np.nonzero(magnitude >= 1 / np.sqrt(2))[0]
    if inside.size == 0 or inside[-1] == f.size - 1:
        raise ValueError("the closed loop has no -3 dB point inside the grid")
    k = inside[-1]
    return float(np.exp(np.interp(-np.log(np.sqrt(2)), [np.log(magnitude[k + 1]), np.log(magnitude[k])],
                                  [np.log(f[k + 1]), np.log(f[k])])))


def step_error(loop, times, top=4e9, points=2 ** 21):
    """Phase error t_fb - t_ref after the reference is delayed by one unit at t = 0, at each time (s).

    The error is T(t) - 1, where T(t) is the step response of the closed loop G / (1 + G), found
    from its impulse response by an inverse FFT up to top (Hz). It is -1 just after the step and
    returns to 0 as the loop catches up.
    """
    times = np.asarray(times, dtype=float)
    dt = 1 / (2 * top)
    if times.size == 0 or np.min(times) < 0 or np.max(times) > points * dt / 4:
        raise ValueError(f"times must lie between 0 and {points * dt / 4:g} s")
    f = np.arange(points // 2 + 1) / (points * dt)
    closed = np.ones(f.size, dtype=complex)
    closed[1:] = loop.closed_loop(f[1:])
    impulse = np.fft.irfft(closed, n=points) / dt
    response = np.cumsum(impulse) * dt - impulse * dt / 2
    grid = np.arange(points) * dt
    return np.interp(times, grid, response) - 1.0
