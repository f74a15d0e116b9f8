"""Edge times, grid error and power from sampled waveforms."""

import numpy as np


class MeasureError(ValueError):
    pass


def crossings(time, signal, level, rising=True):
    """Times at which the signal crosses level in one direction, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if not np.all(np.isfinite(signal)) or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform holds a non-finite value or time runs backwards")
    above = signal > level
    if rising:
        index = np.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = np.nonzero(above[:-1] & ~above[1:])[0]
    v0, v1 = signal[index], signal[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def grid_deviation(edges, period, start, stop):
    """Deviation of each edge in [start, stop) from a grid of the given period, mean offset removed (late is positive).

    Edges are numbered in order, so a missing or extra edge shows as a whole period of error.
    """
    edges = np.asarray(edges, dtype=float)
    window = edges[(edges >= start) & (edges < stop)]
    expected = (stop - start) / period
    if window.size < 2 or abs(window.size - expected) > 1:
        raise MeasureError(f"{window.size} edges in the window, where {expected:.1f} are expected on the grid")
    deviation = window - window[0] - period * np.arange(window.size)
    return deviation - deviation.mean()


def mean_power(time, current, volts, start, stop):
    """Mean power drawn from a source over [start, stop), from its branch current (negative while sourcing)."""
    time = np.asarray(time, dtype=float)
    current = np.asarray(current, dtype=float)
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")
    inside = (time >= start) & (time <= stop)
    if inside.sum() < 2:
        raise MeasureError("the window holds fewer than two points")
    charge = np.trapezoid(current[inside], time[inside])
    return float(-charge * volts / (time[inside][-1] - time[inside][0]))


def worst(values, key=abs):
    """The value farthest from zero (by key), whichever order the values come in."""
    values = list(values)
    if not values:
        raise MeasureError("no values to pick from")
    return max(values, key=key)


def grid_error(edges, period, start, stop):
    """Largest deviation of the edges in [start, stop) from the grid."""
    return float(np.max(np.abs(grid_deviation(edges, period, start, stop))))


def phase_errors(reference, divided, period):
    """(reference edge, divided edge less reference edge) for each reference edge with a divided edge within half a period.

    A positive error is a divided edge that lags the reference.
    """
    reference = np.asarray(reference, dtype=float)
    divided = np.asarray(divided, dtype=float)
    if reference.size < 2 or divided.size < 2:
        raise MeasureError("too few reference or divided edges")
    after = np.clip(np.searchsorted(divided, reference), 0, divided.size - 1)
    before = np.clip(after - 1, 0, divided.size - 1)
    nearest = np.where(np.abs(divided[after] - reference) < np.abs(divided[before] - reference),
                       divided[after], divided[before])
    keep = np.abs(nearest - reference) < period / 2
    if not keep.any():
        raise MeasureError("no divided edge lies within half a period of a reference edge")
    return np.column_stack([reference[keep], nearest[keep] - reference[keep]])


def reference_phase_errors(waves, vdd, fref):
    """phase_errors of a run's v(ref_in) and v(div), both taken at half supply."""
    half = vdd / 2
    return phase_errors(crossings(waves["time"], waves["v(ref_in)"], half),
                        crossings(waves["time"], waves["v(div)"], half), 1 / fref)
