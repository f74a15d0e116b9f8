import math

import numpy as np
from scipy.optimize import least_squares


class FitError(ValueError):
    pass


def _finite(*arrays):
    for array in arrays:
        if array.size == 0 or not np.all(np.isfinite(array)):
            raise FitError("an input is empty or holds a value that is not finite")


def rising(time, signal, level):
    """Rising crossings of level, by linear interpolation."""
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.shape != signal.shape or time.size < 2:
        raise FitError("time and signal must be equal arrays of two points or more")
    _finite(time, signal)
    index = np.nonzero((signal[:-1] <= level) & (signal[1:] > level))[0]
    t0, t1 = time[index], time[index + 1]
    v0, v1 = signal[index], signal[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def frequency(edges, periods):
    """Mean frequency over the last given number of periods of a list of edges."""
    edges = np.asarray(edges, dtype=float)
    if edges.size < periods + 1:
        raise FitError(f"{edges.size} edges, where {periods + 1} are needed")
    return periods / (edges[-1] - edges[-1 - periods])


def delay_after(cause, effect):
    """Mean time from each effect edge back to the latest cause edge before it."""
    cause = np.asarray(cause, dtype=float)
    effect = np.asarray(effect, dtype=float)
    if cause.size == 0 or effect.size == 0:
        raise FitError("no edges to measure a delay between")
    effect = effect[effect > cause[0]]
    if effect.size == 0:
        raise FitError("no effect edge follows a cause edge")
    latest = cause[np.searchsorted(cause, effect) - 1]
    return float(np.mean(effect - latest))


def filter_values(freqs, impedance):
    """R, C1 and C2 of the loop filter from its impedance at vctrl: R in series with C1, both across C2."""
    freqs = np.asarray(freqs, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freqs.shape != impedance.shape or freqs.size < 6:
        raise FitError("the filter fit needs six or more points of frequency and impedance")
    _finite(freqs, impedance.real, impedance.imag)
    s = 2j * np.pi * freqs
    admittance = 1 / impedance

    # starting values from the ends of the sweep
    c_total = np.median((admittance / s).real[:3])
    c2 = np.median((admittance[-3:] / s[-3:]).real)
    r = 1 / np.median(admittance[-3:].real)
    if not (c_total > c2 > 0 and r > 0):
        raise FitError("the impedance does not look like R and C1 across C2")

    def residual(logs):
        r_, c1_, c2_ = np.exp(logs)
        model = s * c2_ + s * c1_ / (1 + s * r_ * c1_)
        relative = (model - admittance) / np.abs(admittance)
        return np.concatenate([relative.real, relative.imag])

    found = least_squares(residual, np.log([r, c_total - c2, c2]), xtol=1e-12, ftol=1e-12)
    if not found.success or np.max(np.abs(found.fun)) > 0.05:
        raise FitError("R, C1 and C2 do not describe the impedance within 5 %")
    r, c1, c2 = np.exp(found.x)
    return float(r), float(c1), float(c2)


def preset_curve(time, start, v0, target, limit, tau, capacitance):
    """The model's preset from v0 at start: a slew at the current limit, then an exponential of time constant tau."""
    time = np.maximum(np.asarray(time, dtype=float) - start, 0.0)
    error = target - v0
    reach = limit * tau / capacitance
    slew_end = max(abs(error) - reach, 0.0) / (limit / capacitance)
    left = min(reach, abs(error))
    return np.where(time < slew_end, v0 + math.copysign(limit / capacitance, error) * time,
                    target - math.copysign(left, error) * np.exp(-(time - slew_end) / tau))


def preset_driver(time, volts, target, capacitance, start, near=4e-3, close=1e-3, window=5e-9):
    """Current limit and time constant of the preset driver from C1's node pulled toward target from start.

    The first guess takes the limit from the steepest slope over the window and the time constant from the tail
    between errors of near and close. Both are then fitted to the whole waveform by least squares.
    """
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 10:
        raise FitError("the preset waveform is too short")
    _finite(time, volts)
    keep = time >= start
    time, volts = time[keep], volts[keep]
    grid = np.arange(time[0], time[-1], window / 10)
    if grid.size < 20:
        raise FitError("the preset waveform is too short")
    sampled = np.interp(grid, time, volts)
    slope = (sampled[10:] - sampled[:-10]) / window
    limit = capacitance * float(np.max(np.abs(slope)))

    error = np.abs(sampled - target)
    if error[0] < 5 * near:
        raise FitError("the preset starts too near its target to show its current limit")
    below_near = np.nonzero(error < near)[0]
    below_close = np.nonzero(error < close)[0]
    if below_near.size == 0 or below_close.size == 0:
        raise FitError(f"the preset never came within {close * 1e3:g} mV of {target:.4f} V")
    t_near, t_close = grid[below_near[0]], grid[below_close[0]]
    if t_close <= t_near:
        raise FitError("the preset tail is not an exponential")
    tau = (t_close - t_near) / math.log(near / close)

    def residual(logs):
        return preset_curve(grid, start, sampled[0], target, *np.exp(logs), capacitance) - sampled

    found = least_squares(residual, np.log([limit, tau]))
    if not found.success:
        raise FitError("the preset waveform does not fit a current limit and a time constant")
    limit, tau = np.exp(found.x)
    return float(limit), float(tau)


def settle_time(time, volts, target, band, start):
    """Time after start from which the waveform stays within band of target."""
    time = np.asarray(time, dtype=float)
    volts = np.asarray(volts, dtype=float)
    _finite(time, volts)
    keep = time >= start
    time, volts = time[keep], volts[keep]
    if time.size < 2:
        raise FitError("no waveform after the start")
    outside = np.nonzero(np.abs(volts - target) > band)[0]
    if outside.size == 0:
        return 0.0
    if outside[-1] == time.size - 1:
        raise FitError(f"the waveform ends {abs(volts[-1] - target) * 1e3:.1f} mV from its target")
    return float(time[outside[-1] + 1] - start)


def slip_threshold(offsets, slips):
    """Threshold of the slip flag from phase offsets (div less reference) and the flag that each gave.

    Each side's threshold lies midway between its largest offset that reads low and its smallest that reads high,
    and the two sides are averaged.
    """
    offsets = np.asarray(offsets, dtype=float)
    slips = np.asarray(slips)
    if offsets.shape != slips.shape or offsets.size == 0:
        raise FitError("slip readings and offsets must be equal, non-empty arrays")
    sides = []
    for sign in (1, -1):
        side = offsets * sign
        inside = side > 0
        low = side[inside & (slips == 0)]
        high = side[inside & (slips == 1)]
        if low.size == 0 or high.size == 0:
            raise FitError("each side needs an offset that reads low and one that reads high")
        if low.max() >= high.min():
            raise FitError("the slip flag does not rise with the offset")
        sides.append((low.max() + high.min()) / 2)
    return float(np.mean(sides)), sides


def count_difference(pclk, rise, fall, period, window=64):
    """Pclk rising edges in the window of reference cycles before cal rises (a) and before it falls (b)."""
    pclk = np.asarray(pclk, dtype=float)
    if pclk.size == 0 or not fall > rise:
        raise FitError("no pclk edges, or cal falls before it rises")
    span = window * period
    if rise - span < pclk[0]:
        raise FitError("the pclk record starts inside the first window")
    a = int(np.count_nonzero((pclk >= rise - span) & (pclk < rise)))
    b = int(np.count_nonzero((pclk >= fall - span) & (pclk < fall)))
    return a, b
