"""Continuous and sampled open loop of the charge-pump loop, its margins and the band search."""

import math
from dataclasses import dataclass
from typing import NamedTuple

import numpy as np
from scipy.optimize import brentq
from scipy.signal import lfilter

from model.parameters import CODES, RATIOS, FitError

WINDOW_COUNT = 32
CALIBRATION_TOLERANCE = 4


class LoopError(ValueError):
    pass


class Margins(NamedTuple):
    bandwidth_hz: float
    phase_margin_deg: float


class Place(NamedTuple):
    ratio: int
    band: int
    vctrl: float


class Worst(NamedTuple):
    bandwidth_min_mhz: float
    bandwidth_min_at: Place
    bandwidth_max_mhz: float
    bandwidth_max_at: Place
    phase_margin_deg: float
    phase_margin_at: Place


class Search(NamedTuple):
    code: int
    count: int
    failed: bool


@dataclass(frozen=True)
class LoopGain:
    """One operating point of the loop: Kd in amperes per second of delay, Kv in Hz per volt."""

    detector_gain: float
    resistor_ohm: float
    c1_f: float
    c2_f: float
    ring_gain_hz_per_v: float
    ratio: int
    delay_s: float
    reference_hz: float

    @classmethod
    def from_fit(cls, fit, band, ratio, vctrl, temp_c=None):
        return cls(fit.detector_gain(), fit.resistor_ohm, fit.c1_f, fit.c2_f,
                   fit.ring_gain(band, vctrl, temp_c), ratio, fit.divider_delay_s, fit.reference_hz)

    def __post_init__(self):
        values = (self.detector_gain, self.resistor_ohm, self.c1_f, self.ring_gain_hz_per_v, self.ratio,
                  self.reference_hz)
        if not all(math.isfinite(value) and value > 0 for value in values):
            raise LoopError(f"loop gains and parts must be positive: {self}")
        if not (math.isfinite(self.c2_f) and self.c2_f >= 0):
            raise LoopError(f"c2_f must be zero or positive, not {self.c2_f}")
        if not 0 <= self.delay_s < 1 / self.reference_hz:
            raise LoopError(f"divider delay {self.delay_s} is not within one reference period")

    # filter time constants
    @property
    def total_c(self):
        return self.c1_f + self.c2_f

    @property
    def zero_s(self):
        return self.resistor_ohm * self.c1_f

    @property
    def pole_s(self):
        return self.resistor_ohm * self.c1_f * self.c2_f / self.total_c

    def impedance(self, s):
        return (1 + s * self.zero_s) / (s * self.total_c * (1 + s * self.pole_s))

    def continuous(self, frequency_hz):
        """L(s) = Kpd Z(s) Kvco / (N s) e^(-s tau), with Kpd = Kd / 2 pi and Kvco = 2 pi Kv."""
        s = 2j * np.pi * np.asarray(frequency_hz)
        kpd = self.detector_gain / (2 * np.pi)
        kvco = 2 * np.pi * self.ring_gain_hz_per_v
        return kpd * self.impedance(s) * kvco / (self.ratio * s) * np.exp(-s * self.delay_s)

    def sampled(self, frequency_hz):
        """Open loop from one period's charge to the next edges' delay, on the unit circle.

        A charge q at a reference edge moves the fb edges by Kd Kv q g(kT - tau) / (N fref Ct), with
        g(t) = t + (tz - tp)(1 - exp(-t / tp)) the filter's double integral. Its z-transform, summed from the
        first edge after the charge, is the modified z-transform below.
        """
        period = 1 / self.reference_hz
        z = np.exp(2j * np.pi * np.asarray(frequency_hz) * period)
        gain = self.detector_gain * self.ring_gain_hz_per_v * period / (self.ratio * self.total_c)
        lead = period - self.delay_s
        spread = self.zero_s - self.pole_s
        value = period / (z - 1) ** 2 + (lead + spread) / (z - 1)
        if self.pole_s > 0:
            value = value - spread * math.exp(-lead / self.pole_s) / (z - math.exp(-period / self.pole_s))
        return gain * value

    def sampled_rational(self):
        """Numerator and denominator of the sampled open loop in powers of 1/z, for lfilter."""
        period = 1 / self.reference_hz
        gain = self.detector_gain * self.ring_gain_hz_per_v * period / (self.ratio * self.total_c)
        lead = period - self.delay_s
        spread = self.zero_s - self.pole_s
        double = [1.0, -2.0, 1.0]
        if self.pole_s > 0:
            pole = math.exp(-period / self.pole_s)
            residue = spread * math.exp(-lead / self.pole_s)
            numerator = (np.convolve([0, 0, period], [1, -pole])
                         + np.convolve([0, lead + spread, -(lead + spread)], [1, -pole])
                         - np.convolve(double, [0, residue]))
            denominator = np.convolve(double, [1, -pole])
        else:
            numerator = np.array([0.0, lead + spread, period - lead - spread])
            denominator = np.array(double)
        return gain * np.asarray(numerator, dtype=float), np.asarray(denominator, dtype=float)

    def margins(self, sampled=True):
        function = self.sampled if sampled else self.continuous
        upper = self.reference_hz / 2 * (1 - 1e-6) if sampled else self.reference_hz * 10
        return crossover(function, upper)

    def step_response(self, periods, step_s=1.0):
        """Phase error at each reference edge after a step of the reference's phase, sampled loop."""
        numerator, denominator = self.sampled_rational()
        closed = np.polyadd(denominator, numerator)
        return lfilter(denominator, closed, np.full(int(periods), float(step_s)))


def crossover(function, upper_hz, lower_hz=1e3, points=400):
    """First unity-gain crossing of an open loop below upper_hz, and the phase margin there."""
    grid = np.geomspace(lower_hz, upper_hz, points)
    magnitude = np.log(np.abs(function(grid)))
    if magnitude[0] <= 0:
        raise LoopError(f"open loop is below unity already at {lower_hz:.3g} Hz")
    falls = np.flatnonzero((magnitude[:-1] > 0) & (magnitude[1:] <= 0))
    if falls.size == 0:
        raise LoopError(f"open loop stays above unity up to {upper_hz:.3g} Hz")
    index = falls[0]
    frequency = brentq(lambda f: np.log(np.abs(function(f))), grid[index], grid[index + 1], xtol=1e-6,
                       rtol=1e-12)
    phase = math.degrees(np.angle(function(frequency)))
    if phase > 0:
        phase -= 360
    return Margins(float(frequency), 180 + phase)


def pick_worst(entries):
    """entries: (place, bandwidth_hz, phase_margin_deg). Least and greatest bandwidth, least margin."""
    entries = list(entries)
    if not entries:
        raise LoopError("no operating points to pick from")
    for place, bandwidth, margin in entries:
        if not (math.isfinite(bandwidth) and math.isfinite(margin)):
            raise LoopError(f"margins at {place} are not finite")
    low = min(entries, key=lambda entry: entry[1])
    high = max(entries, key=lambda entry: entry[1])
    margin = min(entries, key=lambda entry: entry[2])
    return Worst(low[1] / 1e6, low[0], high[1] / 1e6, high[0], margin[2], margin[0])


def window_points(fit, count=9):
    if count < 9:
        raise LoopError(f"at least 9 vctrl points across the outer window, not {count}")
    return np.linspace(fit.window_v["outer_low"], fit.window_v["outer_high"], count)


def worst(fit, bands, points=9, temp_c=None):
    """Worst sampled bandwidth and margin over the ratios and the outer window, on the searched bands."""
    missing = set(RATIOS) - set(bands)
    if missing:
        raise LoopError(f"no band for ratios {sorted(missing)}")
    entries = []
    for ratio in RATIOS:
        band = bands[ratio]
        if band not in CODES:
            raise LoopError(f"band {band} for ratio {ratio} is not a code")
        for vctrl in window_points(fit, points):
            margins = LoopGain.from_fit(fit, band, ratio, vctrl, temp_c).margins()
            entries.append((Place(ratio, band, float(vctrl)), margins.bandwidth_hz, margins.phase_margin_deg))
    return pick_worst(entries)


def window_count(fit, code, ratio, temp_c=None):
    """Whole fb periods in a count window of 32 reference cycles at the preset voltage."""
    feedback_hz = fit.ring_frequency(code, fit.preset_v, temp_c) / ratio
    return math.floor(WINDOW_COUNT * feedback_hz / fit.reference_hz + 1e-9)


def search_band(fit, ratio, temp_c=None):
    """Band left by the start-up search: three binary steps, then the nearer of the two codes around 32."""
    if ratio not in RATIOS:
        raise FitError(f"ratio {ratio} is not one of {RATIOS}")
    counts = {}

    def count(code):
        if code not in counts:
            counts[code] = window_count(fit, code, ratio, temp_c)
        return counts[code]

    # Code 0 is the fastest, so a count below 32 clears the bit under trial.
    code = 0
    for bit in (4, 2, 1):
        if count(code | bit) >= WINDOW_COUNT:
            code |= bit

    # final comparison, the faster code on a tie
    if code + 1 in CODES and abs(count(code + 1) - WINDOW_COUNT) < abs(count(code) - WINDOW_COUNT):
        code += 1
    return Search(code, count(code), abs(count(code) - WINDOW_COUNT) > CALIBRATION_TOLERANCE)
