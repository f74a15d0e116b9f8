"""Band choice, tuning-curve inversion and temperature figures of the oscillator."""

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from cuyclock.measure import MeasureError


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a non-empty list of finite numbers")
    return values


def nearest_band(frequencies, target):
    """Index of the band whose frequency is nearest the target, the band that the search keeps.

    Band 0 is the fastest, so the frequencies must fall as the index rises.
    """
    frequencies = _finite("band frequencies", frequencies)
    if frequencies.size < 2 or np.any(frequencies <= 0) or np.any(np.diff(frequencies) >= 0):
        raise MeasureError("band frequencies must be positive and fall as the band code rises")
    return int(np.argmin(np.abs(frequencies - target)))


def vctrl_for(volts, frequencies, target):
    """The vctrl at which a measured tuning curve gives the target frequency.

    The oscillator gain is negative, so the frequency must fall as vctrl rises. Between points the curve is a
    monotone cubic; beyond the measured span it is extended along the slope of its end segment, so a target out of
    reach gives a vctrl outside the span rather than an error.
    """
    volts = _finite("vctrl", volts)
    frequencies = _finite("frequencies", frequencies)
    if volts.size != frequencies.size or volts.size < 2:
        raise MeasureError("a tuning curve needs two or more points, one frequency for each vctrl")
    order = np.argsort(volts)
    volts, frequencies = volts[order], frequencies[order]
    if np.any(np.diff(volts) <= 0) or np.any(np.diff(frequencies) >= 0):
        raise MeasureError("the tuning curve must fall as vctrl rises, with no vctrl twice")
    if target > frequencies[0]:
        slope = (frequencies[1] - frequencies[0]) / (volts[1] - volts[0])
        return float(volts[0] + (target - frequencies[0]) / slope)
    if target < frequencies[-1]:
        slope = (frequencies[-1] - frequencies[-2]) / (volts[-1] - volts[-2])
        return float(volts[-1] + (target - frequencies[-1]) / slope)
    curve = PchipInterpolator(volts, frequencies)
    index = int(np.searchsorted(-frequencies, -target, side="left"))
    if frequencies[index] == target:
        return float(volts[index])
    return float(brentq(lambda v: curve(v) - target, volts[index - 1], volts[index], xtol=1e-7))


def margin(volts, low, high):
    """Least distance of the vctrl values from the ends of [low, high]; negative when one lies outside."""
    volts = _finite("vctrl", volts)
    return float(np.min(np.minimum(volts - low, high - volts)))


def largest_move(before, after):
    """The relative move in % of the paired frequencies that is largest in size, with its sign."""
    before = _finite("frequencies before", before)
    after = _finite("frequencies after", after)
    if before.size != after.size or np.any(before <= 0) or np.any(after <= 0):
        raise MeasureError("the frequencies must be positive and come in pairs")
    moves = (after / before - 1) * 100
    return float(moves[np.argmax(np.abs(moves))])
