"""Duty corrector: seeded mismatch copies of its cells, pulse figures at rep and out, comparator thresholds and
the decisions that the trim logic reads."""

import re

import numpy as np

from cuyclock.measure import MeasureError, crossings, window_mean, worst

CODES = 128


def subcircuit(netlist, name):
    """The text of one .subckt of a netlist, from its .subckt line to its .ends line."""
    found = re.search(rf"(?ims)^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", netlist)
    if not found:
        raise MeasureError(f"the netlist holds no subcircuit {name}")
    return found.group(0)


def with_mismatch(netlist, cells, seed, sigma, suffix):
    """Copies of the cells named cell + suffix, every transistor with a delvtrand drawn at sigma from the seed.

    The draws follow the order of the cells and of their devices, so a seed always gives the same die.
    """
    generator = np.random.default_rng(seed)
    copies = []
    for cell in cells:
        lines = subcircuit(netlist, cell).splitlines()
        devices = 0
        body = []
        for line in lines[1:-1]:
            line = line.split(" $")[0].rstrip()
            if line[:1] in ("N", "n"):
                line += f" delvtrand={generator.normal(0.0, sigma):.6g}"
                devices += 1
            body.append(line)
        if devices == 0:
            raise MeasureError(f"{cell} holds no transistor to draw a mismatch for")
        head = re.sub(rf"(?i)^(\.subckt\s+){re.escape(cell)}\b", rf"\g<1>{cell}{suffix}", lines[0])
        copies.append("\n".join([head, *body, f".ends {cell}{suffix}"]))
    return "\n\n".join(copies) + "\n"


def flat(time, signal, level, after, period):
    """The mean over the period from the given time, or None if the signal crosses level in it.

    A code that shortens a narrow input by more than its width leaves no pulse at all, and the detector then sees a
    signal that stays low.
    """
    if after < time[0] or after + period > time[-1]:
        raise MeasureError("the period after the given time runs past the waveform")
    edges = np.concatenate([crossings(time, signal, level), crossings(time, signal, level, rising=False)])
    if np.any((edges > after) & (edges < after + period)):
        return None
    within = (time > after) & (time < after + period)
    grid = np.concatenate([[after], time[within], [after + period]])
    return float(np.trapezoid(np.interp(grid, time, signal), grid)) / period


def width(time, signal, level, after, period):
    """Duty of the high pulse that rises within a period after the given time: its width at level over the period."""
    rises = crossings(time, signal, level)
    falls = crossings(time, signal, level, rising=False)
    rises = rises[rises > after]
    if rises.size == 0 or rises[0] > after + period:
        raise MeasureError(f"no rising edge within a period after {after:.4g} s")
    falls = falls[falls > rises[0]]
    if falls.size == 0 or (rises.size > 1 and falls[0] > rises[1]):
        raise MeasureError(f"the pulse that rises at {rises[0]:.4g} s never falls")
    if falls[0] - rises[0] >= period:
        raise MeasureError(f"the pulse that rises at {rises[0]:.4g} s is longer than a period")
    return (falls[0] - rises[0]) / period


def pulse(time, signal, level, after, period):
    """Duty and mean of the high pulse that rises within a period after the given time, over one whole period.

    The duty is the pulse width at level over the period. The mean is taken over the period centred on the pulse,
    which for a periodic signal is what an RC filter sees, and that window must hold the pulse's two edges alone.
    A signal that does not cross level in the period after the given time gives a duty of 0 or 1 and its mean there.
    """
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    mean = flat(time, signal, level, after, period)
    if mean is not None:
        return float(mean > level), mean
    rises = crossings(time, signal, level)
    falls = crossings(time, signal, level, rising=False)
    later = rises[rises > after]
    if later.size == 0 or later[0] > after + period:
        raise MeasureError(f"no rising edge within a period after {after:.4g} s")
    rise = later[0]
    falls_after = falls[falls > rise]
    if falls_after.size == 0:
        raise MeasureError(f"the pulse that rises at {rise:.4g} s never falls")
    fall = falls_after[0]
    if fall - rise >= period:
        # a pulse that runs into the next one leaves the signal high for the whole period
        return 1.0, window_mean(time, signal, rise, rise + period)
    middle = (rise + fall) / 2
    start, stop = middle - period / 2, middle + period / 2
    if start < time[0] or stop > time[-1]:
        raise MeasureError("the period around the pulse runs past the waveform")
    inside = np.count_nonzero((rises > start) & (rises < stop)) + np.count_nonzero((falls > start) & (falls < stop))
    if inside != 2:
        raise MeasureError(f"the period around the pulse at {rise:.4g} s holds {inside} edges, not its own two")
    within = (time > start) & (time < stop)
    grid = np.concatenate([[start], time[within], [stop]])
    values = np.interp(grid, time, signal)
    return (fall - rise) / period, float(np.trapezoid(values, grid)) / period


def _pulse_mean(time, signal, level, first, second, rest, period, reach):
    """Mean over one period of a steady train of the pulse between the given edges, whose other phase sits at rest.

    The pulse is integrated from up to reach before its first edge to up to reach after its second, never more
    than half way to a neighbouring edge or past half its own other phase, and the rest of the period is taken at
    rest. Its neighbours may then differ from it, as they do where the code moves.
    """
    edges = np.sort(np.concatenate([crossings(time, signal, level), crossings(time, signal, level, rising=False)]))
    before, after = edges[edges < first], edges[edges > second]
    reach = min(reach, (period - (second - first)) / 2)
    start = first - min(reach, (first - before[-1]) / 2 if before.size else reach)
    stop = second + min(reach, (after[0] - second) / 2 if after.size else reach)
    if start < time[0] or stop > time[-1]:
        raise MeasureError(f"the pulse at {first:.4g} s lies too near the end of the waveform")
    if np.count_nonzero((edges > start) & (edges < stop)) != 2:
        raise MeasureError(f"the pulse at {first:.4g} s holds more edges than its own two")
    span = stop - start
    return (window_mean(time, signal, start, stop) * span + rest * (period - span)) / period


def pair_means(time, rep, repb, level, rail, after, period, reach=40e-12):
    """Means of rep and repb over one period of a steady train of rep's pulse that rises within a period after the
    given time and of repb's low pulse nearest to it, and rep's duty there.

    Each pulse is taken with its own edges and the rest of the period at the rails (0 for rep, rail for repb), so
    that neighbouring pulses that differ from it, as they do where the code moves, do not enter. A rep that does
    not cross level in the period after the given time, or whose pulse outlasts a period, reads as a level, its
    mean and repb's taken over that period, with a duty of 0 or 1.
    """
    time = np.asarray(time, dtype=float)
    rep = np.asarray(rep, dtype=float)
    repb = np.asarray(repb, dtype=float)
    if rep.shape != time.shape or repb.shape != time.shape:
        raise MeasureError("rep, repb and time must be equal arrays")
    mean = flat(time, rep, level, after, period)
    if mean is not None:
        return mean, window_mean(time, repb, after, after + period), float(mean > level)
    rises = crossings(time, rep, level)
    falls = crossings(time, rep, level, rising=False)
    later = rises[(rises > after) & (rises < after + period)]
    if later.size == 0:
        raise MeasureError(f"rep has a falling edge but no rising edge within a period after {after:.4g} s")
    rise = later[0]
    ends = falls[falls > rise]
    if ends.size == 0:
        raise MeasureError(f"rep's pulse that rises at {rise:.4g} s never falls")
    if ends[0] - rise >= period:
        # a pulse that runs into the next one leaves rep high for the whole period
        return (window_mean(time, rep, rise, rise + period), window_mean(time, repb, rise, rise + period), 1.0)
    fall = ends[0]
    low_starts = crossings(time, repb, level, rising=False)
    near = low_starts[np.abs(low_starts - rise) < period / 2]
    if near.size != 1:
        raise MeasureError(f"repb falls {near.size} times within half a period of rep's rise at {rise:.4g} s")
    low_ends = crossings(time, repb, level)
    low_ends = low_ends[low_ends > near[0]]
    if low_ends.size == 0 or low_ends[0] - near[0] >= period:
        raise MeasureError(f"repb's low pulse at {near[0]:.4g} s does not end within a period")
    return (_pulse_mean(time, rep, level, rise, fall, 0.0, period, reach),
            _pulse_mean(time, repb, level, near[0], low_ends[0], rail, period, reach),
            float(fall - rise) / period)


def null_code(figures):
    """Code, in steps, at which a rising figure crosses zero, interpolated between the two codes that bracket it.

    figures maps measured codes to their figure. The two bracketing codes must be adjacent, so that the null is
    read between measured codes alone.
    """
    codes = sorted(figures)
    for low, high in zip(codes, codes[1:]):
        if figures[low] < 0 <= figures[high]:
            if high - low != 1:
                raise MeasureError(f"the null lies between codes {low} and {high}, which are not adjacent")
            return low + figures[low] / (figures[low] - figures[high])
    raise MeasureError("the figure does not cross zero upwards between two measured codes")


def threshold(levels, decisions, rising):
    """The input at which a comparator's decision flips, from (level, decision) pairs.

    With rising set the decision is high above the threshold, otherwise below it. The threshold is the midpoint of
    the closest pair of levels that decided differently, and a decision on the wrong side of another fails.
    """
    levels = np.asarray(levels, dtype=float)
    decisions = np.asarray(decisions, dtype=int)
    if levels.size == 0 or levels.shape != decisions.shape or not np.all(np.isin(decisions, (0, 1))):
        raise MeasureError("a threshold needs levels with a 0 or 1 decision each")
    high = levels[decisions == (1 if rising else 0)]
    low = levels[decisions == (0 if rising else 1)]
    if high.size == 0 or low.size == 0:
        raise MeasureError("every level decided the same way, so the threshold lies outside them")
    if low.max() >= high.min():
        raise MeasureError(f"the decisions cross: {low.max() * 1e3:.2f} mV reads below {high.min() * 1e3:.2f} mV")
    return float(low.max() + high.min()) / 2


def boundary(threshold_v, swap, forced=0.0):
    """The figure (vp - vn) at which the decision flips, for a threshold in one swap state and a forced offset.

    forced is an offset at the comparator's own input, after the swap, so the swap reverses its sign as seen from
    the detector.
    """
    return threshold_v + forced if swap else threshold_v - forced


def decision(figure, threshold_v, swap, forced=0.0):
    """dec as the comparator gives it for a settled vp - vn of figure.

    With swap low a high dec means the figure lies above the boundary (rep's duty above 50 %), and with swap high
    it means below.
    """
    if swap:
        return int(figure < boundary(threshold_v, swap, forced))
    return int(figure > boundary(threshold_v, swap, forced))


def worst_case(cases, key):
    """The case whose key is farthest from zero, whatever the order of the cases."""
    cases = list(cases)
    if not cases:
        raise MeasureError("no cases to pick from")
    pick = worst([key(case) for case in cases])
    return next(case for case in cases if key(case) == pick)
