"""Loop figures from phase-error traces and from runs of the time-step model."""

import math
from typing import NamedTuple

import numpy as np

from model.timestep import TimeStepLoop

SETTLED_PERIODS = 20
RESET_PERIODS = 4
LOCK_PERIODS = 1000


class Acquisition(NamedTuple):
    times_s: np.ndarray
    errors_s: list
    release_s: float


class Ramp(NamedTuple):
    slips: int
    margin_mv: float
    end_vctrl: float
    periods: int


def _times(values, name):
    try:
        times = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise ValueError(f"{name} is not a list of numbers") from None
    if times.ndim != 1 or times.size < 2:
        raise ValueError(f"{name} needs at least two samples")
    if not np.all(np.isfinite(times)) or np.any(np.diff(times) <= 0):
        raise ValueError(f"{name} must be finite and rising")
    return times


def _errors(values, size, name, missing=None):
    """Phase errors as floats; None (no edge pair) becomes missing, or is refused when missing is None."""
    values = list(values)
    if len(values) != size:
        raise ValueError(f"{name} has {len(values)} samples, its times {size}")
    errors = []
    for value in values:
        if value is None:
            if missing is None:
                raise ValueError(f"{name} has a period with no edge pair")
            errors.append(missing)
            continue
        try:
            number = float(value)
        except (TypeError, ValueError):
            raise ValueError(f"{name} holds {value!r}, not a number") from None
        if math.isnan(number) or math.isinf(number):
            raise ValueError(f"{name} is not finite")
        errors.append(number)
    return np.array(errors)


def lock_time(times_s, errors_s, limit_s=50e-12):
    """Time of the first sample after which |error| stays within limit_s to the end of the trace."""
    times = _times(times_s, "times_s")
    errors = _errors(errors_s, times.size, "errors_s", missing=math.inf)
    if not limit_s > 0:
        raise ValueError(f"limit_s must be positive, not {limit_s}")
    outside = np.flatnonzero(np.abs(errors) > limit_s)
    first = outside[-1] + 1 if outside.size else 0
    held = times.size - first
    if held == 0:
        raise ValueError(f"trace ends {errors[-1] * 1e12:.1f} ps off, outside {limit_s * 1e12:.0f} ps")
    if held < SETTLED_PERIODS:
        raise ValueError(f"trace holds the limit for {held} periods at its end, {SETTLED_PERIODS} needed")
    return float(times[first])


def slips(errors_s, period_s):
    """Cycle slips in a trace of paired edge delays: steps of more than half a period between samples."""
    if not period_s > 0:
        raise ValueError(f"period_s must be positive, not {period_s}")
    errors = _errors(errors_s, len(list(errors_s)), "errors_s")
    if errors.size < 2:
        raise ValueError("errors_s needs at least two samples")
    return int(np.count_nonzero(np.abs(np.diff(errors)) > period_s / 2))


def model_error_pct(model_times, model_errors, tran_times, tran_errors, start_s, stop_s):
    """RMS difference of the two phase-error trajectories over the window, per RMS of the transistors' own."""
    model_t = _times(model_times, "model_times")
    model_e = _errors(model_errors, model_t.size, "model_errors")
    tran_t = _times(tran_times, "tran_times")
    tran_e = _errors(tran_errors, tran_t.size, "tran_errors")
    if not start_s < stop_s:
        raise ValueError(f"window from {start_s} to {stop_s} is empty")
    window = (tran_t >= start_s) & (tran_t <= stop_s)
    if np.count_nonzero(window) < 5:
        raise ValueError("fewer than five transistor samples in the window")
    inside = tran_t[window]
    if model_t[0] > inside[0] or model_t[-1] < inside[-1]:
        raise ValueError("the model's trace does not cover the window")
    own = math.sqrt(np.mean(tran_e[window] ** 2))
    if own == 0:
        raise ValueError("the transistors' phase error is zero over the window")
    difference = np.interp(inside, model_t, model_e) - tran_e[window]
    return float(100 * math.sqrt(np.mean(difference ** 2)) / own)


def acquire(loop, periods=LOCK_PERIODS, preset_periods=None):
    """Start sequence on an idle loop: enable with preset and the divider held, release the divider, let
    vctrl settle on the preset voltage, then release preset and run. Returns the phase-error trace after the
    release of preset."""
    if preset_periods is None:
        preset_periods = RESET_PERIODS + math.ceil(5 * loop.fit.preset_tau_s / loop.period_s)
    loop.enable = True
    loop.preset = True
    loop.divider_reset = True
    for _ in range(RESET_PERIODS):
        loop.step()
    loop.divider_reset = False
    for _ in range(preset_periods):
        loop.step()

    loop.preset = False
    release = loop.time_s
    times, errors = [], []
    for _ in range(periods):
        cycle = loop.step()
        times.append(cycle.start_s)
        errors.append(cycle.phase_error_s)
    return Acquisition(np.array(times), errors, release)


def temperature_ramp(fit, band, end_c, ratio=20, start_c=25.0, rate_c_per_s=1e4):
    """Slips and the least margin of vctrl inside the outer window while the temperature ramps.

    The loop is first locked at start_c on band; the ramp then runs at rate_c_per_s to end_c.
    """
    if not rate_c_per_s > 0:
        raise ValueError(f"rate_c_per_s must be positive, not {rate_c_per_s}")
    loop = TimeStepLoop(fit, ratio=ratio, band=band, temp_c=start_c)
    trace = acquire(loop)
    lock_time(trace.times_s, trace.errors_s)

    low, high = fit.window_v["outer_low"], fit.window_v["outer_high"]
    duration = abs(end_c - start_c) / rate_c_per_s
    periods = max(1, math.ceil(duration / loop.period_s))
    count = 0
    margin = math.inf
    for index in range(1, periods + 1):
        share = min(1.0, index * loop.period_s / duration) if duration else 1.0
        loop.temp_c = start_c + (end_c - start_c) * share
        cycle = loop.step()
        count += cycle.slipped
        vctrl = cycle.vctrl
        margin = min(margin, vctrl - low, high - vctrl)
    return Ramp(count, 1e3 * margin, loop.vctrl, periods)
