"""Behavioural time-step model of the loop, one reference period a call."""

import bisect
import math
from typing import NamedTuple, Optional

import numpy as np

from model.parameters import CODES, RATIOS, FitError, ring_curve

IDLE, UP, DOWN = 0, 1, -1

# three-point Gauss-Legendre nodes and weights on [0, 1]
SPREAD = math.sqrt(15) / 10
NODES = (0.5 - SPREAD, 0.5, 0.5 + SPREAD)
WEIGHTS = (5 / 18, 8 / 18, 5 / 18)

# Long pump pulses are cut into pieces so that the pump current follows vctrl.
PUMP_PIECE_S = 1e-9

# pieces shorter than this take the ring at their midpoint
SHORT_PIECE_S = 20e-12

# longer pieces get the rise of fb corrected on the exact integral
REFINE_PIECE_S = 2e-9

# largest move of vctrl over a piece for the series form of the ring
SERIES_REACH_V = 2e-3


class Cycle(NamedTuple):
    start_s: float
    fb_rise_s: tuple
    fb_fall_s: tuple
    phase_error_s: Optional[float]
    vctrl: float
    vcap: float
    flags: dict
    slipped: bool


def _interpolate(x, points, values):
    """np.interp on plain lists: straight lines inside, held at the ends."""
    if x <= points[0]:
        return values[0]
    if x >= points[-1]:
        return values[-1]
    index = bisect.bisect_right(points, x) - 1
    share = (x - points[index]) / (points[index + 1] - points[index])
    return values[index] + share * (values[index + 1] - values[index])


class RingTable:
    """fit.ring_frequency as plain Python for the inner loop, one code and temperature at a time."""

    def __init__(self, fit):
        self.temps = [float(value) for value in fit.ring_temps_c]
        self.points = [float(value) for value in fit.ring_vctrl_v]
        points = self.points
        self.cubic = {}
        self.ends = {}
        self.codes = list(fit.ring_codes)
        for code in self.codes:
            rows = np.asarray(fit.ring_hz, dtype=float)[:, fit.code_row(code), :]
            cubic = [ring_curve(points, row).c.T.ravel() for row in rows]
            ends = [(float(row[0]), float((row[1] - row[0]) / (points[1] - points[0])),
                     float(row[-1]), float((row[-1] - row[-2]) / (points[-1] - points[-2]))) for row in rows]
            for index in range(max(len(rows) - 1, 1)):
                upper = min(index + 1, len(rows) - 1)
                self.cubic[code, index] = (cubic[index].tolist(), (cubic[upper] - cubic[index]).tolist())
                self.ends[code, index] = (ends[index], ends[upper])
        self.select(self.codes[0], fit.temp_c)

    def select(self, code, temp_c):
        if code not in self.codes:
            raise FitError(f"code {code} was not measured in this fit, which has codes {self.codes}")
        temps = self.temps
        if len(temps) == 1:
            index, self.share = 0, 0.0
        else:
            index = min(max(bisect.bisect_left(temps, temp_c) - 1, 0), len(temps) - 2)
            self.share = (temp_c - temps[index]) / (temps[index + 1] - temps[index])
        self.lower, self.difference = self.cubic[code, index]
        self.rows = self.ends[code, index]

    def series(self, vctrl, reach):
        """f, f' and f''/2 at vctrl, or None when vctrl +/- reach leaves the table."""
        points = self.points
        if vctrl - reach < points[0] or vctrl + reach > points[-1]:
            return None
        index = bisect.bisect_right(points, vctrl) - 1
        if index > len(points) - 2:
            index = len(points) - 2
        x = vctrl - points[index]
        share = self.share
        a, b, c, d = self.lower[4 * index:4 * index + 4]
        e, f, g, h = self.difference[4 * index:4 * index + 4]
        a, b, c, d = a + share * e, b + share * f, c + share * g, d + share * h
        return ((a * x + b) * x + c) * x + d, (3 * a * x + 2 * b) * x + c, 3 * a * x + b

    def _outside(self, vctrl):
        points = self.points
        values = []
        for low, low_slope, high, high_slope in self.rows:
            if vctrl < points[0]:
                values.append(max(low + low_slope * (vctrl - points[0]), 0.05 * low))
            else:
                values.append(high + high_slope * (vctrl - points[-1]))
        return values[0] + self.share * (values[1] - values[0])

    def __call__(self, vctrl):
        points = self.points
        if vctrl < points[0] or vctrl > points[-1]:
            return self._outside(vctrl)
        index = bisect.bisect_right(points, vctrl) - 1
        if index > len(points) - 2:
            index = len(points) - 2
        x = vctrl - points[index]
        a, b, c, d = self.lower[4 * index:4 * index + 4]
        e, f, g, h = self.difference[4 * index:4 * index + 4]
        return ((a * x + b) * x + c) * x + d + self.share * (((e * x + f) * x + g) * x + h)


class TimeStepLoop:
    """PFD, pump, filter, ring and divider, stepped from one reference rising edge to the next.

    The controls (enable, preset, divider_reset, band, ratio, temp_c) are read at the start of each step, and
    period_s sets the length of the next step, so one longer period is a step of the reference's phase. The
    PFD is a tri-state machine that pumps at the fitted currents until the later edge. When the pair completes,
    a charge is added on vctrl so that the pair's net charge is fit.charge(delay), which carries the detector's
    gain, reset overlap and offset. The filter is solved exactly between events, and the ring's cycles are
    integrated with three-point Gauss-Legendre on each piece.
    """

    def __init__(self, fit, ratio=20, band=4, temp_c=None, fb_offset_s=0.0):
        self.fit = fit
        self.ratio = ratio
        self.band = band
        self.temp_c = fit.temp_c if temp_c is None else temp_c
        self.fb_offset_s = float(fb_offset_s)
        self.enable = False
        self.preset = False
        self.divider_reset = False
        # reference low: no reference edge at the start of the next step, as while a bench holds it before release
        self.reference = True
        self.vctrl = float(fit.preset_v)
        self.vcap = float(fit.preset_v)
        self.time_s = 0.0
        self.period_s = 1 / fit.reference_hz
        self.longest_piece_s = self.period_s

        # parts
        self._c1 = fit.c1_f
        self._c2 = fit.c2_f
        self._total = fit.c1_f + fit.c2_f
        self._settle = fit.resistor_ohm * fit.c1_f / self._total
        self._pole_rate = 1 / (self._settle * fit.c2_f)
        self._preset_rate = 1 / fit.preset_tau_s
        self._delay_s = fit.divider_delay_s
        self._release_cycles = fit.divider_release_cycles
        self._pump_points = [float(value) for value in fit.icp_vctrl_v]
        self._pump_up = [float(value) for value in fit.icp_up_a]
        self._pump_down = [float(value) for value in fit.icp_down_a]
        self._phase = [float(value) for value in fit.phase_s]
        self._charge = [float(value) for value in fit.charge_c]
        self._window = dict(fit.window_v)

        # divider and PFD state
        self._cycles = 0.0
        self._fall_done = True
        self._held = False
        self._fb_high = False
        self._rises = []
        self._rise_reports = []
        self._fall_reports = []
        self._running = False
        self._state = IDLE
        self._pulse_start = 0.0
        self._last_reference = 0.0
        self._delivered = 0.0
        self._ring = RingTable(fit)
        self._ring_key = None

    def place(self, vctrl, vcap, fb_error_s):
        """Put a running loop on a reference edge, as a transistor run stands there.

        The filter holds vctrl and vcap, and fb's rising edge of this edge's pair comes fb_error_s after it (before
        it when negative, with the down pulse already running), within the divider's delay, so that the count
        behind that edge has ended. The divider's count is set back from that edge through the divider's delay at
        the ring's frequency, and the next step starts on this reference edge.
        """
        self.enable = True
        self.preset = self.divider_reset = False
        self.reference = True
        self._read_controls()
        self.vctrl, self.vcap = float(vctrl), float(vcap)
        error = float(fb_error_s)
        if not -self.period_s / 2 < error < self._delay_s:
            raise FitError(f"fb error {error} is not between minus half a reference period and the divider's "
                           "delay, where the count that makes fb has ended")
        now, ratio = self.time_s, self._ratio

        # PFD before the reference edge
        self._state = IDLE
        self._delivered = 0.0
        if error < 0:
            self._state = DOWN
            self._pulse_start = now + error
            self._delivered = -error * self._pump_current()

        # count since the ring edge that completed fb's count
        # A down pulse already running has pulled vctrl down over its width, nearly all of it on C2, so the ring
        # ran faster before it.
        before = self.vctrl - self._delivered / self._c2
        if error < 0:
            counted = self._delay_s * self._ring(before) - error * self._ring((before + self.vctrl) / 2)
        else:
            counted = (self._delay_s - error) * self._ring(before)
        self._rises.clear()
        self._rise_reports.clear()
        self._fall_reports.clear()
        self._cycles = counted
        self._fall_done = counted >= ratio / 2
        if error >= 0:
            self._rises.append(now + error)
        self._running = True
        self._held = False
        self._fb_high = True

    # controls
    def _read_controls(self):
        if self.band not in CODES:
            raise FitError(f"band {self.band} is not a code")
        if self.ratio not in RATIOS:
            raise FitError(f"ratio {self.ratio} is not one of {RATIOS}")
        temp = float(self.temp_c)
        if not math.isfinite(temp):
            raise FitError(f"temperature {self.temp_c} is not finite")
        if not -self._delay_s < self.fb_offset_s < self.period_s:
            raise FitError(f"fb offset {self.fb_offset_s} is not between minus the divider's delay and a period")
        key = (int(self.band), temp)
        if key != self._ring_key:
            self._ring.select(*key)
            self._ring_key = key
        # With enable low the filter holds, preset included, and the divider keeps its count unless reset.
        self._enabled = bool(self.enable)
        self._pumping = self._enabled and not self.preset
        self._counting = self._enabled and not self.divider_reset
        self._ratio = int(self.ratio)

        # divider_reset pulls a high fb low one divider delay after the reference edge, or sooner where the
        # count's own fall is already on its way
        if not self._counting:
            forced = []
            if self.divider_reset and self._fb_high:
                forced = [min(self._fall_reports[:1] + [self.time_s + self._delay_s])]
            self._rises.clear()
            self._rise_reports.clear()
            self._fall_reports[:] = forced
            self._running = False

        # The reset leaves the divider a few counts short of fb's rise, so the first rise after the release comes
        # the fitted number of ring periods and the divider's delay after it, not a whole N.
        if self.divider_reset:
            self._fall_done = True
            self._held = True
        elif self._held:
            self._cycles = self._ratio - self._release_cycles
            self._held = False

    # PFD
    def _reference_edge(self, time):
        if self._state == DOWN:
            self._complete(time, self._pulse_start - time, self._pulse_start - time)
        elif self._state == UP:
            if self._running:
                self._slipped = True
            self._last_reference = time
        else:
            self._state = UP
            self._pulse_start = self._last_reference = time
            self._delivered = 0.0

    def _feedback_edge(self, time):
        self._running = True
        if self._state == UP:
            self._complete(time, time - self._pulse_start, time - self._last_reference)
        elif self._state == DOWN:
            self._slipped = True
        else:
            self._state = DOWN
            self._pulse_start = time
            self._delivered = 0.0

    def _complete(self, time, width, error):
        """Close a pulse of signed width (positive for up) and top its charge up to the fitted one."""
        if self._pumping:
            phase = self._phase
            clipped = min(max(width, phase[0]), phase[-1])
            share = clipped / width if width else 0.0
            target = _interpolate(clipped, phase, self._charge)
            self.vctrl += (target - self._delivered * share) / self._c2
        self._state = IDLE
        self._error = error

    def _pump_current(self):
        if not self._pumping or self._state == IDLE:
            return 0.0
        if self._state == UP:
            if self.vctrl >= self.fit.vdd:
                return 0.0
            return _interpolate(self.vctrl, self._pump_points, self._pump_up)
        if self.vctrl <= 0.0:
            return 0.0
        return -_interpolate(self.vctrl, self._pump_points, self._pump_down)

    # one piece between events
    def _advance(self, start, stop, sample=None):
        """Filter and ring from start to stop, or to an fb rise that comes before stop. Returns the end.

        Over a piece both filter nodes follow v(x) = level + ramp x + swing exp(-rate x). vcap is kept at
        sample when the piece reaches it.
        """
        if not self._enabled:
            self._sampled = self.vcap
            return stop
        span = stop - start
        vctrl, vcap = self.vctrl, self.vcap
        current = 0.0
        if self._pumping:
            current = self._pump_current()
            settled = current * self._settle
            difference = vctrl - vcap - settled
            charge = self._c2 * vctrl + self._c1 * vcap
            total = self._total
            ramp = current / total
            rate = self._pole_rate
            control_level = (charge + self._c1 * settled) / total
            control_swing = self._c1 * difference / total
            junction_level = (charge - self._c2 * settled) / total
            junction_swing = -self._c2 * difference / total
        else:
            target = self.fit.preset_v
            ramp = 0.0
            rate = self._preset_rate
            control_level = junction_level = target
            control_swing = vctrl - target
            junction_swing = vcap - target

        # ring cycles
        if self._counting:
            ring = self._ring
            exp = math.exp

            def frequency(x):
                return ring(control_level + ramp * x + control_swing * exp(-rate * x))

            # Near lock vctrl moves by microvolts over a piece, where a second-order series of the ring about
            # vctrl integrates exactly. Larger moves take the Gauss nodes.
            reach = abs(ramp) * span + abs(control_swing) * min(1.0, rate * span)
            series = ring.series(vctrl, reach) if reach < SERIES_REACH_V else None
            if series is not None:
                shape = series + (ramp, control_swing, rate)
                integral, rate_at = _series_integral, _series_rate
            else:
                shape = _quadratic(frequency, span)
                integral, rate_at = _integral, _rate
            ratio = self._ratio
            cycles = self._cycles
            total = integral(shape, span)
            while True:
                goal = ratio if self._fall_done else ratio / 2
                need = goal - cycles
                if total < need:
                    break
                x = _solve(need, span, shape, integral, rate_at)
                if not self._fall_done:
                    self._fall_done = True
                    self._fall_reports.append(start + x + self._delay_s)
                    continue

                # The quadratic can miss by a picosecond after a large pulse, so the rise is corrected once
                # on the Gauss integral up to it, and a piece cut at the rise is integrated afresh.
                if series is None and span > REFINE_PIECE_S:
                    reached = x * sum(weight * frequency(node * x) for node, weight in zip(NODES, WEIGHTS))
                    x -= (reached - need) / _rate(shape, x)
                edge = start + x + self._delay_s
                cycles -= ratio
                self._fall_done = False
                bisect.insort(self._rises, edge)
                self._rise_reports.append(edge)
                if edge < stop:
                    stop, span = edge, edge - start
                    if series is None:
                        shape = _quadratic(frequency, span)
                    total = integral(shape, span)
            self._cycles = cycles + total

        if sample is not None and sample <= stop:
            x = sample - start
            self._sampled = junction_level + ramp * x + junction_swing * math.exp(-rate * x)
        decay = math.exp(-rate * span)
        self.vctrl = control_level + ramp * span + control_swing * decay
        self.vcap = junction_level + ramp * span + junction_swing * decay
        self._delivered += current * span
        return stop

    def _flags(self, vcap):
        window = self._window
        if not self._enabled:
            return {"outer_high": False, "inner_high": False, "inner_low": False, "outer_low": False}
        return {"outer_high": vcap > window["outer_high"], "inner_high": vcap > window["inner_high"],
                "inner_low": vcap < window["inner_low"], "outer_low": vcap < window["outer_low"]}

    def step(self):
        self._read_controls()
        start = self.time_s
        stop = start + self.period_s
        half = start + self.period_s / 2
        self._slipped = False
        self._error = None
        flags = None

        # The window comparators sample vcap on the falling reference edge.
        if self.reference:
            self._reference_edge(start)
        time = start
        while True:
            end = stop
            if self._rises and self._rises[0] < end:
                end = self._rises[0]
            if self._pumping and self._state != IDLE and end - time > PUMP_PIECE_S:
                end = time + PUMP_PIECE_S
            if end - time > self.longest_piece_s:
                end = time + self.longest_piece_s
            if end > time:
                time = self._advance(time, end, half if flags is None else None)
            if flags is None and time >= half:
                flags = self._flags(self._sampled)
            while self._rises and self._rises[0] <= time:
                self._feedback_edge(self._rises.pop(0))
            if time >= stop:
                break

        # The logic sees fb edges shifted by the offset. An edge is reported in the period where the logic sees
        # it, which the divider's delay makes known one delay ahead.
        self.time_s = stop
        offset = self.fb_offset_s
        rises = _take(self._rise_reports, stop - offset, offset)
        falls = _take(self._fall_reports, stop - offset, offset)
        if rises or falls:
            self._fb_high = max(rises, default=-math.inf) > max(falls, default=-math.inf)
        return Cycle(start, rises, falls, self._error, self.vctrl, self.vcap, flags, self._slipped)


def _take(edges, limit, offset):
    taken = []
    while edges and edges[0] < limit:
        taken.append(edges.pop(0) + offset)
    return tuple(taken)


def _quadratic(frequency, span):
    """Ring frequency over a piece as a quadratic about its middle, from the three Gauss nodes."""
    if span <= SHORT_PIECE_S:
        return frequency(span / 2), 0.0, 0.0, span / 2
    f1, f2, f3 = (frequency(node * span) for node in NODES)
    return (f2, (f3 - f1) / (2 * SPREAD * span), (f1 + f3 - 2 * f2) / (2 * SPREAD * SPREAD * span * span),
            span / 2)


def _integral(shape, x):
    middle, slope, bend, half = shape
    d = x - half
    return middle * x + slope / 2 * (d * d - half * half) + bend / 3 * (d * d * d + half * half * half)


def _rate(shape, x):
    middle, slope, bend, half = shape
    d = x - half
    return middle + slope * d + bend * d * d


def _series_integral(shape, x):
    """Integral of f0 + f1 w + f2 w^2 with w = ramp t + swing (exp(-rate t) - 1)."""
    f0, f1, f2, ramp, swing, rate = shape
    if rate * x < 1e-3:
        # short piece: w is close to linear
        slope = ramp - swing * rate
        return f0 * x + f1 * slope * x * x / 2 + f2 * slope * slope * x * x * x / 3
    decay = math.exp(-rate * x)
    gone = -math.expm1(-rate * x) / rate
    first = ramp * x * x / 2 + swing * (gone - x)
    second = (ramp * ramp * x * x * x / 3
              + 2 * ramp * swing * ((1 - decay * (1 + rate * x)) / (rate * rate) - x * x / 2)
              + swing * swing * ((1 - decay * decay) / (2 * rate) - 2 * gone + x))
    return f0 * x + f1 * first + f2 * second


def _series_rate(shape, x):
    f0, f1, f2, ramp, swing, rate = shape
    w = ramp * x + swing * math.expm1(-rate * x)
    return f0 + (f1 + f2 * w) * w


def _solve(need, span, shape, integral=_integral, rate_at=_rate):
    """Time into the piece at which the integral of the ring frequency reaches need."""
    if need <= 0:
        return 0.0
    x = min(need / shape[0], span)
    for _ in range(20):
        rate = rate_at(shape, x)
        if rate <= 0:
            break
        change = (integral(shape, x) - need) / rate
        x = min(max(x - change, 0.0), span)

        # The next change would be this one squared times f'/f, at most about 1e8 per second.
        if abs(change) < 1e-11:
            break
    return x
