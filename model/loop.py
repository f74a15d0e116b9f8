import bisect
import dataclasses
import heapq
import math

import numpy as np
from scipy.interpolate import CubicSpline


# three-point gauss-legendre on [0, 1]
NODES = (0.5 - math.sqrt(0.15), 0.5, 0.5 + math.sqrt(0.15))
WEIGHTS = (5 / 18, 8 / 18, 5 / 18)

SLIP_DELAY = 50e-12
PHASE_TOLERANCE = 1e-9
NEWTON_STEPS = 40


@dataclasses.dataclass
class Controls:
    """The logic's outputs that the loop reads, held constant over one advance."""

    run: int = 0
    en: int = 0
    pre: int = 0
    cal: int = 0
    band: int = 0
    g: int = 3
    n: int = 20
    m: int = 5
    s: int = 0
    code: int = 64
    swap: int = 0


class Tuning:
    """Frequency of one band against vctrl: a spline through the table, straight lines beyond it, never negative."""

    def __init__(self, volts, freqs):
        spline = CubicSpline(np.asarray(volts, float), np.asarray(freqs, float), bc_type="natural")
        self.knots = list(spline.x)
        self.coef = [tuple(spline.c[:, index]) for index in range(len(self.knots) - 1)]
        self.low = (self.knots[0], float(spline(self.knots[0])), float(spline(self.knots[0], 1)))
        self.high = (self.knots[-1], float(spline(self.knots[-1])), float(spline(self.knots[-1], 1)))

    def __call__(self, v):
        if v <= self.low[0]:
            x, f, slope = self.low
            return max(f + slope * (v - x), 0.0)
        if v >= self.high[0]:
            x, f, slope = self.high
            return max(f + slope * (v - x), 0.0)
        index = bisect.bisect_right(self.knots, v) - 1
        a, b, c, d = self.coef[index]
        x = v - self.knots[index]
        return max(((a * x + b) * x + c) * x + d, 0.0)

    def slope(self, v, dv=1e-4):
        return (self(v + dv) - self(v - dv)) / (2 * dv)


def interpolate(xs, ys, x):
    if len(xs) == 1 or x <= xs[0]:
        return ys[0]
    if x >= xs[-1]:
        return ys[-1]
    index = bisect.bisect_right(xs, x) - 1
    share = (x - xs[index]) / (xs[index + 1] - xs[index])
    return ys[index] + share * (ys[index + 1] - ys[index])


class Segment:
    """vctrl and C1's node over an interval with constant pump current, solved exactly.

    Normal operation: R between vctrl and C1, C2 at vctrl, both to vdd. Preset: R shorted, and the driver sources
    Imax toward its target until within Imax/Gm of it, then acts as Gm with time constant tau.
    """

    def __init__(self, loop, current):
        p = loop.params
        self.v0, self.m0 = loop.v, loop.m
        self.current = current
        self.fixed = loop.fixed_vctrl
        self.pre = loop.controls.pre
        self.limit = math.inf
        if self.fixed is not None:
            return
        if self.pre:
            total = p.c1 + p.c2
            self.total = total
            self.tau = p.preset_tau
            self.gm = total / p.preset_tau
            self.target = p.vcal if loop.controls.cal else p.vpre
            self.final = self.target + current / self.gm
            reach = p.preset_current / self.gm
            error = self.target - self.v0
            # a small margin keeps rounding from splitting the slew into endless slivers
            if abs(error) > reach * (1 + 1e-9) + 1e-12:
                sign = 1.0 if error > 0 else -1.0
                self.slew = (sign * p.preset_current + current) / total
                # the slew ends where the driver leaves its current limit
                self.limit = (abs(error) - reach) / abs(self.slew) if self.slew * sign > 0 else math.inf
            else:
                self.slew = None
        else:
            total = p.c1 + p.c2
            self.total = total
            self.tau = p.r * p.c1 * p.c2 / total
            self.charge = p.c2 * self.v0 + p.c1 * self.m0
            self.d_final = current * self.tau / p.c2
            self.d0 = self.v0 - self.m0
            self.c1 = p.c1
            self.c2 = p.c2

    def at(self, h):
        """(vctrl, C1 node) at h after the start."""
        if self.fixed is not None:
            return self.fixed, self.fixed
        if self.pre:
            if self.slew is not None:
                if h <= self.limit:
                    v = self.v0 + self.slew * h
                    return v, v
                start = self.v0 + self.slew * self.limit
                v = self.final + (start - self.final) * math.exp(-(h - self.limit) / self.tau)
                return v, v
            v = self.final + (self.v0 - self.final) * math.exp(-h / self.tau)
            return v, v
        d = self.d_final + (self.d0 - self.d_final) * math.exp(-h / self.tau)
        charge = self.charge + self.current * h
        return (charge + self.c1 * d) / self.total, (charge - self.c2 * d) / self.total

    def vctrl(self, h):
        return self.at(h)[0]


class Loop:
    """Edge-by-edge model of the PLL around the logic.

    band_scale is a factor on every band's frequency and fixed_vctrl holds vctrl at that voltage.
    """

    def __init__(self, params, reference, vctrl=None, vmid=None, band_scale=1.0, fixed_vctrl=None):
        self.params = params
        self.reference = reference
        self.band_scale = band_scale
        self.fixed_vctrl = fixed_vctrl
        self.tuning = [Tuning(params.ring_volts, row) for row in params.ring_freq]
        self.leak_volts = list(params.leak_volts)
        self.leak_amps = list(params.leak_amps)

        # cold start: both capacitors at vdd, ring stopped
        self.t = 0.0
        self.v = params.vdd if vctrl is None else vctrl
        self.m = self.v if vmid is None else vmid
        if fixed_vctrl is not None:
            self.v = self.m = fixed_vctrl
        self.controls = Controls()
        self.phase = 0.0
        self.ratio = (self.controls.m, self.controls.s)
        self.pclk_index = 0
        self.next_pclk = float(self.modulus(0))

        self.up = self.dn = False
        self.up_at = self.dn_at = 0.0
        self.slip_flag = False

        self.pending = []
        self.serial = 0
        # every band that the ring has run in, for a bench that simulates only those
        self.bands_run = set()
        self.ref_index = reference.index_after(self.t)
        self.ref_falling = None

        self.levels = {"ref_clk": 0, "div_clk": 0, "pclk": 0, "slip": 0}
        self.ref_edges = []
        self.div_edges = []
        self.pclk_edges = []
        self.samples = []

    @classmethod
    def in_lock(cls, params, reference, controls, offset=0.0, vctrl=None, vmid=None, **hooks):
        """A loop started at the vctrl that gives N x fref in the band, or at the vctrl (and C1's node) given, with
        the first div edge at the PFD offset from the first reference edge (a positive offset is a late div)."""
        loop = cls(params, reference, vctrl=params.vdd, **hooks)
        if vctrl is None:
            vctrl = loop.vctrl_for(controls.band, (4 * controls.m + controls.s) / reference.period)
        if loop.fixed_vctrl is None:
            loop.v = vctrl
            loop.m = vctrl if vmid is None else vmid
        loop.controls = dataclasses.replace(controls)
        loop.ratio = (controls.m, controls.s)
        loop.pclk_index = controls.m - 1
        first = reference.rise(reference.index_after(0.0))
        lead = first + offset - params.prescaler_delay - params.divider_delay
        if lead <= 0:
            raise ValueError("the first reference edge comes before the divider's delay")
        loop.next_pclk = loop.frequency(loop.v) * lead
        return loop

    def vctrl_for(self, band, frequency, low=0.0, high=None):
        """vctrl at which the band runs at the frequency, by bisection over [low, high]."""
        high = self.params.vdd if high is None else high
        tune = self.tuning[band]
        f_low, f_high = tune(low) * self.band_scale, tune(high) * self.band_scale
        if not min(f_low, f_high) <= frequency <= max(f_low, f_high):
            raise ValueError(f"band {band} does not reach {frequency / 1e9:.4f} GHz")
        falling = f_high < f_low
        for _ in range(60):
            middle = (low + high) / 2
            faster = tune(middle) * self.band_scale > frequency
            if faster == falling:
                low = middle
            else:
                high = middle
        return (low + high) / 2

    # blocks

    def modulus(self, index):
        m, s = self.ratio
        return 5 if index < s else 4

    def frequency(self, v):
        if not self.controls.run:
            return 0.0
        return self.tuning[self.controls.band](v) * self.band_scale

    def pump_current(self):
        c = self.controls
        current = interpolate(self.leak_volts, self.leak_amps, self.v)
        if c.en:
            if self.up:
                current -= self.params.units(c.n) * self.params.up[c.g]
            if self.dn:
                current += self.params.units(c.n) * self.params.dn[c.g]
        return current

    def decision(self, code, swap):
        """The comparator's decision for a code: with swap low, high when rep's duty is above 50 %."""
        p = self.params
        difference = (p.duty_in + (code - 64) * p.duty_step - 0.5) * p.vdd
        if swap:
            difference = -difference
        return int(difference + p.comparator_offset > 0)

    # events

    def schedule(self, time, kind, level=None):
        self.serial += 1
        heapq.heappush(self.pending, (time, self.serial, kind, level))

    def set_controls(self, controls):
        old = self.controls
        if not isinstance(controls, Controls):
            controls = Controls(**controls)
        if controls.en and not old.en:
            self.up = self.dn = False
        if not controls.en:
            self.up = self.dn = False
            self.pending = [event for event in self.pending if event[2] != "reset"]
            heapq.heapify(self.pending)
        if controls.pre and not old.pre and self.fixed_vctrl is None:
            # the switch across R shares C1's charge with C2 at once
            p = self.params
            self.v = self.m = (p.c1 * self.m + p.c2 * self.v) / (p.c1 + p.c2)
        if controls.run:
            self.bands_run.add(controls.band)
        self.controls = controls

    def phase_over(self, segment, h):
        if h <= 0:
            return 0.0
        tune = self.tuning[self.controls.band]
        scale = self.band_scale if self.controls.run else 0.0
        return h * scale * sum(w * tune(segment.vctrl(x * h)) for x, w in zip(NODES, WEIGHTS))

    def crossing(self, segment, span, needed):
        """Time within (0, span] at which the ring's phase has grown by needed, or None."""
        if needed <= 0:
            return 0.0
        if needed > self.phase_over(segment, span):
            return None
        low, high = 0.0, span
        f0 = self.frequency(segment.vctrl(0.0))
        h = min(needed / f0, span) if f0 > 0 else span / 2
        for _ in range(NEWTON_STEPS):
            error = self.phase_over(segment, h) - needed
            if abs(error) < PHASE_TOLERANCE:
                return h
            if error > 0:
                high = h
            else:
                low = h
            rate = self.frequency(segment.vctrl(h))
            step = h - error / rate if rate > 0 else None
            h = step if step is not None and low < step < high else (low + high) / 2
        return h

    def advance(self, t_stop, controls=None):
        """Run to t_stop with the controls held, and return the edges in (t, t_stop] as (time_s, name, level)."""
        if controls is not None:
            self.set_controls(controls)
        edges = []
        while True:
            ref_time, ref_kind = self.next_reference()
            event_time = self.pending[0][0] if self.pending else math.inf
            until = min(ref_time, event_time, t_stop)
            segment = Segment(self, self.pump_current())
            until = min(until, self.t + segment.limit)
            span = until - self.t

            hit = self.crossing(segment, span, self.next_pclk - self.phase) if self.controls.run else None
            if hit is not None:
                self.move(segment, hit, self.next_pclk)
                self.ring_edge()
                continue
            self.move(segment, span, None)
            if until == event_time:
                self.pending_event(heapq.heappop(self.pending), edges)
            elif until == ref_time:
                self.reference_event(ref_kind, edges)
            elif until >= t_stop:
                return edges

    def move(self, segment, h, phase):
        self.phase = self.phase + self.phase_over(segment, h) if phase is None else phase
        self.v, self.m = segment.at(h)
        self.t += h

    def next_reference(self):
        if self.ref_falling is not None:
            return self.ref_falling, "fall"
        while not self.reference.present(self.ref_index):
            self.ref_index += 1
            if self.reference.restart is None and self.reference.grid(self.ref_index) > self.reference.stop:
                return math.inf, None
        return self.reference.rise(self.ref_index), "rise"

    def reference_event(self, kind, edges):
        c = self.controls
        if kind == "rise":
            self.ref_edges.append(self.t)
            self.samples.append((self.t, self.v, self.m))
            self.ref_falling = self.t + self.reference.period / 2
            self.ref_index += 1
            self.output(edges, "ref_clk", 1)
            if c.en and not self.up:
                self.up, self.up_at = True, self.t
                if self.dn:
                    self.schedule(self.t + self.params.pfd_reset, "reset")
        else:
            self.ref_falling = None
            self.output(edges, "ref_clk", 0)
            limit = self.params.slip_threshold
            open_pulse = (self.up and not self.dn and self.t - self.up_at > limit) or \
                         (self.dn and not self.up and self.t - self.dn_at > limit)
            level = int(c.en and (self.slip_flag or open_pulse))
            self.slip_flag = False
            self.schedule(self.t + SLIP_DELAY, "slip", level)

    def ring_edge(self):
        p = self.params
        rate = self.frequency(self.v)
        pclk_at = self.t + p.prescaler_delay
        period = self.modulus(self.pclk_index) / rate if rate > 0 else 1e-9
        self.schedule(pclk_at, "pclk", 1)
        self.schedule(pclk_at + period / 2, "pclk", 0)
        self.pclk_index += 1
        if self.pclk_index >= self.ratio[0]:
            self.pclk_index = 0
            self.ratio = (self.controls.m, self.controls.s)
            div_at = pclk_at + p.divider_delay
            self.schedule(div_at, "div_clk", 1)
            self.schedule(div_at, "div")
            self.schedule(div_at + self.modulus(0) / rate if rate > 0 else div_at + 1e-9, "div_clk", 0)
        self.next_pclk += self.modulus(self.pclk_index)

    def pending_event(self, event, edges):
        _, _, kind, level = event
        if kind in ("pclk", "div_clk"):
            if kind == "pclk" and level:
                self.pclk_edges.append(self.t)
            self.output(edges, kind, level)
        elif kind == "slip":
            self.output(edges, "slip", level)
        elif kind == "div":
            self.div_edges.append(self.t)
            if self.controls.en and not self.dn:
                self.dn, self.dn_at = True, self.t
                if self.up:
                    self.schedule(self.t + self.params.pfd_reset, "reset")
        elif kind == "reset":
            if abs(self.up_at - self.dn_at) > self.params.slip_threshold:
                self.slip_flag = True
            self.up = self.dn = False

    def output(self, edges, name, level):
        self.levels[name] = level
        edges.append((self.t, name, level))

    # observation

    def ring_frequency(self):
        return self.frequency(self.v)

    def phase_errors(self):
        """(reference edge, div edge less reference edge) at the PFD for every reference edge with a div edge
        within half a period."""
        refs = np.asarray(self.ref_edges)
        divs = np.asarray(self.div_edges)
        if refs.size == 0 or divs.size == 0:
            return np.empty((0, 2))
        after = np.clip(np.searchsorted(divs, refs), 0, divs.size - 1)
        before = np.clip(after - 1, 0, divs.size - 1)
        nearest = np.where(np.abs(divs[after] - refs) < np.abs(divs[before] - refs), divs[after], divs[before])
        keep = np.abs(nearest - refs) < self.reference.period / 2
        return np.column_stack([refs[keep], nearest[keep] - refs[keep]])
