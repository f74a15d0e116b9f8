import math

import numpy as np

from .params import GAIN_CODES, gain

COUNT_WINDOW = 64
SEARCH_POINTS = 4000


def open_loop(icp, kvco, r, c1, c2, n, delay=0.0):
    """Open-loop gain G(f) of the phase loop as a function of frequency in Hz.

    kvco is the magnitude in Hz/V. The pump gives icp / 2pi per radian, so with the oscillator's 2pi the gain is
    icp x |Kvco| x Z(s) / (N s), and the sampling delay adds exp(-s delay).
    """
    if min(icp, kvco, r, c1, n) <= 0 or c2 < 0 or delay < 0:
        raise ValueError("loop values must be positive")

    def gain_at(frequency):
        s = 2j * math.pi * np.asarray(frequency, dtype=float)
        impedance = (1 + s * r * c1) / (s * (c1 + c2) * (1 + s * r * c1 * c2 / (c1 + c2)))
        return icp * kvco * impedance / (n * s) * np.exp(-s * delay)

    return gain_at


def _grid(low, high):
    return np.logspace(math.log10(low), math.log10(high), SEARCH_POINTS)


def _refine(function, low, high, steps=60):
    """Root of a function that changes sign once between low and high, by bisection in log frequency."""
    f_low = function(low)
    for _ in range(steps):
        middle = math.sqrt(low * high)
        if (function(middle) > 0) == (f_low > 0):
            low = middle
        else:
            high = middle
    return math.sqrt(low * high)


def crossover(gain_at, low=1e3, high=1e10):
    grid = _grid(low, high)
    magnitude = np.abs(gain_at(grid))
    below = np.nonzero(magnitude < 1)[0]
    if magnitude[0] < 1 or below.size == 0:
        raise ValueError("the open-loop gain does not cross unity in the range")
    first = below[0]
    return _refine(lambda f: abs(gain_at(f)) - 1, grid[first - 1], grid[first])


def phase_margin(gain_at):
    """Phase margin in degrees at the unity-gain crossover."""
    return 180 + math.degrees(np.angle(gain_at(crossover(gain_at))))


def bandwidth(gain_at, low=1e3, high=1e10):
    """Closed-loop -3 dB bandwidth in Hz of the output over the reference, G / (1 + G) against its value at DC."""
    def excess(frequency):
        g = gain_at(frequency)
        return abs(g / (1 + g)) - 1 / math.sqrt(2)

    grid = _grid(low, high)
    g = gain_at(grid)
    values = np.abs(g / (1 + g)) - 1 / math.sqrt(2)
    if values[0] < 0:
        raise ValueError("the closed loop is below -3 dB at the lowest frequency")
    below = np.nonzero(values < 0)[0]
    if below.size == 0:
        raise ValueError("the closed loop does not fall 3 dB in the range")
    first = below[0]
    return _refine(excess, grid[first - 1], grid[first])


def loop_figures(params, kvco, code, n, delay=None):
    """Bandwidth, crossover (Hz) and phase margin (deg) at ratio n and gain code k with |Kvco| in Hz/V."""
    delay = 0.5 / params.fref if delay is None else delay
    gain_at = open_loop(params.icp(n, code), abs(kvco), params.r, params.c1, params.c2, n, delay)
    return {"bandwidth": bandwidth(gain_at), "crossover": crossover(gain_at), "phase_margin": phase_margin(gain_at)}


def _count(value, name):
    if isinstance(value, bool) or not isinstance(value, (int, np.integer)) or value < 0:
        raise ValueError(f"{name} must be a count of zero or more, not {value!r}")
    return int(value)


def kvco_estimate(a, b, n, m, fref, dv):
    """|Kvco| in Hz/V from the 64-cycle pclk counts at vpre (a) and at vcal (b). vcal is slower, so a > b."""
    a, b = _count(a, "a"), _count(b, "b")
    if not (16 <= n <= 24 and 4 <= m <= 6 and 0 <= n - 4 * m <= 3):
        raise ValueError(f"N = {n} with M = {m} is not a ratio of the divider")
    if not (fref > 0 and dv > 0):
        raise ValueError("fref and dV must be positive")
    if a <= b:
        raise ValueError(f"the count at vcal ({b}) is not below the count at vpre ({a}): the ring does not tune")
    return (a - b) * (n / m) * fref / (COUNT_WINDOW * dv)


def gain_code(d, n, m, target):
    """The code k whose g_k x D x N / M is nearest the target T, as the logic picks it: D x N against M x T / g at
    the geometric midpoints between adjacent g. None where D x N / M lies outside T / 2.4 to T / 0.5."""
    value = d * n
    if value * 2.4 < m * target or value * 0.5 > m * target:
        return None
    code = 0
    for k in range(1, GAIN_CODES):
        midpoint = math.sqrt(gain(k - 1) * gain(k))
        if value * midpoint > m * target:
            break
        code = k
    return code
