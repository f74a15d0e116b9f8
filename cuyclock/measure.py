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


def _checked(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal arrays of two points or more")
    if not (np.all(np.isfinite(signal)) and np.all(np.isfinite(time))) or np.any(np.diff(time) < 0):
        raise MeasureError("the waveform holds a non-finite value or time runs backwards")
    return time, signal


def _inside(time, start, stop):
    if not (time[0] <= start < stop <= time[-1]):
        raise MeasureError(f"the window {start:g} to {stop:g} s lies outside the run")


def window_mean(time, signal, start, stop):
    """Time average of a signal over [start, stop]."""
    time, signal = _checked(time, signal)
    _inside(time, start, stop)
    keep = (time > start) & (time < stop)
    t = np.concatenate([[start], time[keep], [stop]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[keep], [np.interp(stop, time, signal)]])
    return float(np.trapezoid(v, t) / (stop - start))


def cycle_mean(time, signal, edges, start, stop):
    """Time average of a signal over the whole cycles that the edges mark within [start, stop]."""
    time, signal = _checked(time, signal)
    edges = np.asarray(edges, dtype=float)
    inside = edges[(edges >= start) & (edges <= stop)]
    if inside.size < 3:
        raise MeasureError(f"{inside.size} edges between {start:g} and {stop:g} s, where at least 3 are needed")
    return window_mean(time, signal, inside[0], inside[-1])


def settle_time(time, signal, target, tolerance, start, stop):
    """Time from start until the signal last entered target +- tolerance, within [start, stop].

    A signal that is still outside the band at stop has not settled, which raises.
    """
    time, signal = _checked(time, signal)
    _inside(time, start, stop)
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], signal[keep]
    outside = np.abs(v - target) > tolerance
    if abs(np.interp(stop, time, signal) - target) > tolerance:
        raise MeasureError(f"the signal is {np.interp(stop, time, signal) - target:+.4g} from its target at the end")
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    if last + 1 == t.size:
        return float(stop - start)
    # the crossing back into the band, by linear interpolation
    edge = target + np.sign(v[last] - target) * tolerance
    t0, t1, v0, v1 = t[last], t[last + 1], v[last], v[last + 1]
    return float(t0 + (edge - v0) * (t1 - t0) / (v1 - v0) - start)


def held_level(time, signal, at, span, drift):
    """Level of the signal at a time, which must have moved by at most drift over the span before it."""
    time, signal = _checked(time, signal)
    _inside(time, at - span, at)
    level = float(np.interp(at, time, signal))
    moved = level - float(np.interp(at - span, time, signal))
    if abs(moved) > drift:
        raise MeasureError(f"the signal moved {moved:+.4g} over the {span:g} s before {at:g} s, so it is not held")
    return level


def high_pulses(time, signal, level, start, stop):
    """(rise, width) of every complete high pulse whose rise lies in [start, stop)."""
    rises = crossings(time, signal, level, rising=True)
    falls = crossings(time, signal, level, rising=False)
    pulses = []
    for rise in rises[(rises >= start) & (rises < stop)]:
        later = falls[falls > rise]
        if later.size:
            pulses.append((float(rise), float(later[0] - rise)))
    return pulses


def decay_time_constant(time, signal, final, upper, lower, start=None):
    """Time constant of an exponential approach to final, from the distance crossing upper to crossing lower."""
    time, signal = _checked(time, signal)
    if not 0 < lower < upper:
        raise MeasureError("the distances must satisfy 0 < lower < upper")
    distance = np.abs(signal - final)
    begin = 0 if start is None else int(np.searchsorted(time, start))
    below_upper = np.nonzero(distance[begin:] <= upper)[0]
    if not below_upper.size:
        raise MeasureError(f"the signal never comes within {upper:g} of {final:g}")
    first = begin + below_upper[0]
    below_lower = np.nonzero(distance[first:] <= lower)[0]
    if not below_lower.size:
        raise MeasureError(f"the signal never comes within {lower:g} of {final:g}")
    second = first + below_lower[0]
    if second == first:
        raise MeasureError("the approach is not resolved between the two distances")
    return float((time[second] - time[first]) / np.log(upper / lower))


def largest_slope(time, signal, start, stop, span):
    """Largest magnitude of the mean slope over any interval of length span within [start, stop]."""
    time, signal = _checked(time, signal)
    _inside(time, start, stop)
    if not 0 < span < stop - start:
        raise MeasureError("the span must be positive and shorter than the window")
    grid = np.linspace(start, stop, int(np.ceil((stop - start) / span * 20)) + 1)
    values = np.interp(grid, time, signal)
    step = int(round(span / (grid[1] - grid[0])))
    return float(np.max(np.abs(values[step:] - values[:-step])) / (grid[step] - grid[0]))


def match_error(up, down):
    """Difference of the up and down currents in % of their mean."""
    if not (up > 0 and down > 0):
        raise MeasureError(f"pump currents {up:g} and {down:g} A must both be positive")
    return float(200 * abs(up - down) / (up + down))


def static_phase_offset(leakage, icp, fref):
    """Phase offset in s at which the pump replaces the charge that leaks from vctrl in one reference period."""
    if not icp > 0:
        raise MeasureError(f"the pump current {icp:g} A must be positive")
    return float(abs(leakage) / icp / fref)


def slip_errors(readings, errors, low, high):
    """Wrong slip readings: at a phase error of at most low (either sign) slip must read low, at high or more it
    must read high. Cycles in between are not judged, and a cycle without a reading counts as wrong."""
    readings = list(readings)
    errors = np.asarray(errors, dtype=float)
    if len(readings) != errors.size or not errors.size:
        raise MeasureError(f"{len(readings)} slip readings for {errors.size} phase errors")
    wrong = 0
    for reading, error in zip(readings, errors):
        if reading is None:
            wrong += 1
        elif abs(error) <= low and reading:
            wrong += 1
        elif abs(error) >= high and not reading:
            wrong += 1
    return wrong


def shifted_mean(time, signal, start, stop, shift, count=8):
    """Time average over [start, stop], averaged again over count copies of the window moved through one period
    of shift. Whatever repeats with that period (a ring's ripple) drops out, and a window of whole reference
    cycles keeps its own length and content."""
    if not (shift > 0 and count >= 2):
        raise MeasureError(f"a shift of {shift:g} s in {count} steps cannot smooth the window")
    return float(np.mean([window_mean(time, signal, start + shift * index / count, stop + shift * index / count)
                          for index in range(count)]))


def harmonics(time, signal, start, period, cycles, count=3):
    """Phasors (peak amplitude and phase) of the first count harmonics of 1/period, by a Fourier sum over whole
    cycles from start.

    A steady drift, read from the means of the first and the last cycle, is taken out first, so that a small
    residual charge per cycle does not read as ripple at every harmonic."""
    time, signal = _checked(time, signal)
    if not (period > 0 and np.isfinite(period)) or int(cycles) != cycles or cycles < 2 or count < 1:
        raise MeasureError(f"{cycles} cycles of {period:g} s cannot give {count} harmonics")
    stop = start + cycles * period
    _inside(time, start, stop)
    keep = (time > start) & (time < stop)
    t = np.concatenate([[start], time[keep], [stop]])
    v = np.concatenate([[np.interp(start, time, signal)], signal[keep], [np.interp(stop, time, signal)]])
    first = window_mean(t, v, start, start + period)
    last = window_mean(t, v, stop - period, stop)
    v = v - (last - first) / ((cycles - 1) * period) * (t - start)
    phase = 2 * np.pi * (t - start) / period
    return np.array([2 * np.trapezoid(v * np.exp(-1j * harmonic * phase), t) / (stop - start)
                     for harmonic in range(1, count + 1)])


def spur_dbc(kvco, amplitude, offset):
    """Narrow-band FM sideband, in dBc, of a ripple of the given peak amplitude at an offset frequency on a
    tuning input of gain kvco (Hz/V, either sign)."""
    if not (np.isfinite(kvco) and kvco != 0 and np.isfinite(amplitude) and amplitude > 0 and offset > 0):
        raise MeasureError(f"no spur from kvco {kvco:g} Hz/V, amplitude {amplitude:g} V at {offset:g} Hz")
    return float(20 * np.log10(abs(kvco) * amplitude / (2 * offset)))


def lock_weight(first, second):
    """Weight w such that (1 - w) x first + w x second of two runs, each (offset, charge per reference cycle),
    leaves no charge. The circuit is linear in the pump's pulses, so the same mix of the two runs' offsets and
    ripple phasors is the run in lock.

    A later div turns up on for longer, and up takes charge from vctrl, so the charge must fall as the offset
    grows. Any other slope means the pump is not acting on the phase, which raises."""
    (offset_a, charge_a), (offset_b, charge_b) = first, second
    values = np.array([offset_a, charge_a, offset_b, charge_b], dtype=float)
    if not np.all(np.isfinite(values)) or offset_a == offset_b:
        raise MeasureError("two runs at different offsets with finite charges are needed")
    slope = (charge_b - charge_a) / (offset_b - offset_a)
    if not slope < 0:
        raise MeasureError(f"the charge per cycle rises with the offset ({slope:g} C/s), so the pump does not lock")
    return float(charge_a / (charge_a - charge_b))


def worst_spur(spurs):
    """The highest spur (dBc) of {ratio: spur}, as (ratio, spur)."""
    if not spurs:
        raise MeasureError("no spurs to pick from")
    for ratio, value in spurs.items():
        if not np.isfinite(value):
            raise MeasureError(f"the spur at N = {ratio} is not a number")
    ratio = max(spurs, key=spurs.get)
    return ratio, float(spurs[ratio])


def sweep_cases(sweep, count, steps):
    """Index into a dc sweep of the point at each whole case 0 to count - 1, where the sweep source moves from
    one case to the next in the given number of steps. A case that the sweep did not reach exactly once raises."""
    sweep = np.asarray(sweep, dtype=float)
    if sweep.ndim != 1 or not np.all(np.isfinite(sweep)):
        raise MeasureError("the sweep values are not one finite vector")
    scaled = sweep * steps
    points = []
    for case in range(count):
        found = np.flatnonzero(np.abs(scaled - case * steps) < 0.01)
        if found.size != 1:
            raise MeasureError(f"the sweep reached case {case} {found.size} times, not once")
        points.append(int(found[0]))
    return points
