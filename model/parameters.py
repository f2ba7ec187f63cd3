"""Loop parameters fitted from the block runs of one corner."""

import json
import numbers
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np
from scipy.interpolate import CubicSpline

REFERENCE_HZ = 50e6
RATIOS = (16, 18, 20)
CODES = tuple(range(8))

# window thresholds as fractions of vdd
WINDOW_FRACTIONS = {"outer_low": 0.2, "inner_low": 0.35, "inner_high": 0.65, "outer_high": 0.8}


class FitError(ValueError):
    pass


@dataclass
class LoopFit:
    """Everything the sampled and time-step models take from transistors at one corner.

    Times in seconds, frequencies in Hz, charge in coulombs, voltages in volts. phase_s is the fb edge's delay
    after the reference edge (positive: fb late, so up pulses win and vctrl rises), and charge_c the net charge
    into vctrl over one reference cycle at that delay.
    """

    corner: str
    vdd: float
    temp_c: float
    ring_temps_c: list
    ring_vctrl_v: list
    ring_hz: list                 # [temperature][code][vctrl]
    phase_s: list
    charge_c: list
    icp_vctrl_v: list
    icp_up_a: list
    icp_down_a: list
    resistor_ohm: float
    c1_f: float
    c2_f: float
    divider_delay_s: float        # from the ring edge that completes a count of N to fb's rising edge
    divider_release_cycles: float  # ring periods from the divider's release to the edge behind fb's first rise
    preset_v: float               # vctrl held by preset, from the real ladder and pump
    preset_tau_s: float           # settling time constant of vctrl and vcap onto preset_v
    window_v: dict
    reference_hz: float = REFERENCE_HZ
    source: dict = field(default_factory=dict)   # run names and notes, for the reports
    ring_codes: list = field(default_factory=lambda: list(CODES))   # the codes of ring_hz's second index

    def __post_init__(self):
        self.check()

    # checks
    def check(self):
        def finite(name, values, positive=False):
            _numbers_only(name, values)
            try:
                array = np.asarray(values, dtype=float)
            except ValueError:
                raise FitError(f"{name} is not a regular array of numbers") from None
            if array.size == 0 or not np.all(np.isfinite(array)):
                raise FitError(f"{name} is empty or not finite")
            if positive and np.any(array <= 0):
                raise FitError(f"{name} must be positive")
            return array

        for name in ("vdd", "resistor_ohm", "c1_f", "c2_f", "reference_hz"):
            finite(name, [getattr(self, name)], positive=True)
        finite("temp_c", [self.temp_c])
        finite("divider_delay_s", [self.divider_delay_s], positive=True)
        release = finite("divider_release_cycles", [self.divider_release_cycles])[0]
        if not 0 <= release < min(RATIOS):
            raise FitError(f"divider_release_cycles {release} must be at least 0 and under the smallest N, "
                           f"{min(RATIOS)}")
        finite("preset_tau_s", [self.preset_tau_s], positive=True)
        preset = finite("preset_v", [self.preset_v])[0]
        if not 0 < preset < self.vdd:
            raise FitError(f"preset_v {preset} is outside the supply")

        temps = finite("ring_temps_c", self.ring_temps_c)
        vctrl = finite("ring_vctrl_v", self.ring_vctrl_v)
        codes = list(self.ring_codes)
        if not codes or any(code not in CODES for code in codes) or sorted(set(codes)) != codes:
            raise FitError(f"ring_codes {codes} must be rising codes of {list(CODES)}")
        hz = finite("ring_hz", self.ring_hz, positive=True)
        if hz.shape != (temps.size, len(codes), vctrl.size):
            raise FitError(f"ring_hz has shape {hz.shape}, expected {(temps.size, len(codes), vctrl.size)}")
        if np.any(np.diff(temps) <= 0) or np.any(np.diff(vctrl) <= 0) or vctrl.size < 3:
            raise FitError("ring temperatures and vctrl points must rise, with at least three vctrl points")

        phase = finite("phase_s", self.phase_s)
        charge = finite("charge_c", self.charge_c)
        if phase.shape != charge.shape or phase.size < 3 or np.any(np.diff(phase) <= 0):
            raise FitError("phase_s must rise and match charge_c, with at least three points")
        if not phase[0] < 0 < phase[-1]:
            raise FitError("phase_s must straddle zero")

        points = finite("icp_vctrl_v", self.icp_vctrl_v)
        for name in ("icp_up_a", "icp_down_a"):
            if finite(name, getattr(self, name), positive=True).shape != points.shape:
                raise FitError(f"{name} does not match icp_vctrl_v")
        if np.any(np.diff(points) <= 0):
            raise FitError("icp_vctrl_v must rise")

        if set(self.window_v) != set(WINDOW_FRACTIONS):
            raise FitError(f"window_v needs {sorted(WINDOW_FRACTIONS)}")
        levels = [self.window_v[name] for name in ("outer_low", "inner_low", "inner_high", "outer_high")]
        finite("window_v", levels)
        if np.any(np.diff(levels) <= 0):
            raise FitError("window thresholds are out of order")

    # ring
    def code_row(self, code):
        """Index of code in ring_hz."""
        if code not in self.ring_codes:
            raise FitError(f"code {code} was not measured in this fit, which has codes {list(self.ring_codes)}")
        return list(self.ring_codes).index(code)

    def ring_frequency(self, code, vctrl, temp_c=None):
        """Ring frequency, a cubic spline along vctrl, linear in temperature, straight on outside the table."""
        temp_c = self.temp_c if temp_c is None else temp_c
        temps = np.asarray(self.ring_temps_c, dtype=float)
        table = np.asarray(self.ring_hz, dtype=float)[:, self.code_row(code), :]
        points = np.asarray(self.ring_vctrl_v, dtype=float)
        at_temps = np.array([_extend(points, row, vctrl) for row in table])
        if temps.size == 1:
            return float(at_temps[0])
        index = int(np.clip(np.searchsorted(temps, temp_c) - 1, 0, temps.size - 2))
        share = (temp_c - temps[index]) / (temps[index + 1] - temps[index])
        return float(at_temps[index] + share * (at_temps[index + 1] - at_temps[index]))

    def ring_gain(self, code, vctrl, temp_c=None, delta=5e-3):
        """Kvco in Hz per volt."""
        return (self.ring_frequency(code, vctrl + delta, temp_c)
                - self.ring_frequency(code, vctrl - delta, temp_c)) / (2 * delta)

    # phase detector and pump
    def charge(self, delay_s):
        """Net charge per reference cycle; outside the table the pump current times the extra delay."""
        phase = np.asarray(self.phase_s, dtype=float)
        charge = np.asarray(self.charge_c, dtype=float)
        if delay_s > phase[-1]:
            return float(charge[-1] + self.pump_current(self.vdd / 2, "up") * (delay_s - phase[-1]))
        if delay_s < phase[0]:
            return float(charge[0] - self.pump_current(self.vdd / 2, "down") * (phase[0] - delay_s))
        return float(np.interp(delay_s, phase, charge))

    def detector_gain(self, span_s=20e-12):
        """Charge per second of delay near zero (amperes), the slope of a line through the table over +/- span."""
        phase = np.asarray(self.phase_s, dtype=float)
        charge = np.asarray(self.charge_c, dtype=float)
        near = np.abs(phase) <= span_s + 1e-15
        if near.sum() < 2:
            raise FitError(f"fewer than two phase points within {span_s * 1e12:.0f} ps of zero")
        return float(np.polyfit(phase[near], charge[near], 1)[0])

    def static_offset(self):
        """Delay at which the net charge crosses zero."""
        phase = np.asarray(self.phase_s, dtype=float)
        charge = np.asarray(self.charge_c, dtype=float)
        sign = np.sign(charge)
        crossing = np.flatnonzero(sign[:-1] * sign[1:] <= 0)
        if crossing.size == 0:
            raise FitError("net charge does not cross zero over the phase table")
        index = crossing[0]
        if charge[index + 1] == charge[index]:
            return float(phase[index])
        return float(phase[index] - charge[index] * (phase[index + 1] - phase[index])
                     / (charge[index + 1] - charge[index]))

    def pump_current(self, vctrl, direction):
        points = np.asarray(self.icp_vctrl_v, dtype=float)
        values = np.asarray(self.icp_up_a if direction == "up" else self.icp_down_a, dtype=float)
        if direction not in ("up", "down"):
            raise ValueError(f"direction must be 'up' or 'down', not {direction!r}")
        return float(np.interp(vctrl, points, values))

    # files
    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        path = Path(path)
        if not path.exists():
            raise FitError(f"missing fit file {path}")
        raw = path.read_bytes()
        try:
            text = raw.decode("utf-8")
        except UnicodeDecodeError as error:
            raise FitError(f"fit file {path} is not UTF-8: {_bad_byte(raw, error)}") from None
        try:
            data = json.loads(text)
        except json.JSONDecodeError as error:
            raise FitError(f"garbled fit file {path}: {error}") from None
        if not isinstance(data, dict):
            raise FitError(f"fit file {path} holds a {type(data).__name__}, not an object of LoopFit's fields")
        try:
            return cls(**data)
        except TypeError as error:
            raise FitError(f"fit file {path} does not match LoopFit: {error}") from None
        except FitError as error:
            raise FitError(f"fit file {path}: {error}") from None


def _numbers_only(name, values):
    """Refuses a string, bool or null among values, which numpy would take as a number or quietly as nan."""
    if isinstance(values, np.ndarray) and values.dtype.kind in "iuf":
        return
    if isinstance(values, (list, tuple, np.ndarray)):
        for value in values:
            _numbers_only(name, value)
        return
    if isinstance(values, bool) or not isinstance(values, numbers.Real):
        raise FitError(f"{name} holds {values!r} where a number belongs")


def _bad_byte(raw, error):
    """Where the first byte that is not UTF-8 sits: its line, and the field that holds it where the rest parses."""
    line = raw.count(b"\n", 0, error.start) + 1
    where = f"byte 0x{raw[error.start]:02x} at line {line}"
    try:
        data = json.loads(raw.decode("utf-8", errors="surrogateescape"))
    except json.JSONDecodeError:
        return where
    if isinstance(data, dict):
        for name, value in data.items():
            if _undecoded(name) or _undecoded(value):
                return f"{where}, in field {name!r}"
    return where


def _undecoded(value):
    """Whether value holds the stand-in of a byte that did not decode."""
    if isinstance(value, str):
        return any("\udc80" <= character <= "\udcff" for character in value)
    if isinstance(value, dict):
        return any(map(_undecoded, [*value.keys(), *value.values()]))
    if isinstance(value, list):
        return any(map(_undecoded, value))
    return False


def ring_curve(points, values):
    """Ring frequency along vctrl through the measured points.

    A not-a-knot cubic spline: the ring's curve is smooth, and PCHIP, which flattens the slope at each point,
    put the gain up to 17% off between five points.
    """
    return CubicSpline(points, values)


def _extend(points, values, x):
    """The spline inside the table, straight on with the end segments' slopes outside it."""
    if points[0] <= x <= points[-1]:
        return float(ring_curve(points, values)(x))
    if x < points[0]:
        slope = (values[1] - values[0]) / (points[1] - points[0])
        return float(max(values[0] + slope * (x - points[0]), 0.05 * values[0]))
    slope = (values[-1] - values[-2]) / (points[-1] - points[-2])
    return float(values[-1] + slope * (x - points[-1]))


CORNERS_FOLDER = Path(__file__).resolve().parent / "corners"


def load_corner(name="typical"):
    """The committed fit of one corner, which the package carries so that it runs without the benches."""
    return LoopFit.load(CORNERS_FOLDER / f"{name}.json")
