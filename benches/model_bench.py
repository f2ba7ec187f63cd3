"""Model bench: loop dynamics, lock time and temperature drift at one corner, fitted from its own block runs."""

import sys
import time

from benches import noise_runs
from model import metrics, sampled
from benches.fit import fit_corner
from benches.logic import LogicError, lock_runs
from model.parameters import RATIOS, FitError
from benches.spice import SimulationError, corner_from_env

DRIFT_START_C = 25.0
DRIFT_ENDS_C = (-40.0, 125.0)
DRIFT_RATIO = 20


def lock_figures(runs):
    """Longest lock time over the ratios, or None with the reason when a ratio did not lock."""
    worst = 0.0
    for ratio, run in sorted(runs.items()):
        if run["calibration_failed"]:
            return None, f"calibration failed at N = {ratio}"
        if run["lock_time_s"] is None:
            return None, f"the edge error did not settle at N = {ratio}"
        worst = max(worst, run["lock_time_s"])
    return worst, ""


def main():
    corner = corner_from_env()
    folder = corner["folder"]
    clock = time.perf_counter()

    # fit
    fit = fit_corner(corner, folder / "fit")
    print(f"# fit took {time.perf_counter() - clock:.0f} s; runs in {folder / 'fit'}")
    print(f"detector_gain_ua = {fit.detector_gain() * 1e6:.3f}")
    print(f"static_offset_ps = {fit.static_offset() * 1e12:.2f}")
    print(f"resistor_kohm = {fit.resistor_ohm / 1e3:.3f}")

    # lock from enable, the RTL's own search
    runs = lock_runs(fit, folder / "lock", ratios=RATIOS)
    for ratio, run in sorted(runs.items()):
        print(f"band_{ratio} = {run['band']}")
        if run["lock_time_s"] is not None:
            print(f"lock_time_{ratio}_us = {run['lock_time_s'] * 1e6:.3f}")
    longest, reason = lock_figures(runs)
    if longest is None:
        print(f"# no lock_time_us: {reason}")
    else:
        print(f"lock_time_us = {longest * 1e6:.3f}")

    # sampled loop on the searched bands
    bands = {ratio: run["band"] for ratio, run in runs.items()}
    worst = sampled.worst(fit, bands)
    print(f"bandwidth_min_mhz = {worst.bandwidth_min_mhz:.3f}")
    print(f"bandwidth_max_mhz = {worst.bandwidth_max_mhz:.3f}")
    print(f"phase_margin_deg = {worst.phase_margin_deg:.2f}")
    for name, place in (("bandwidth_min", worst.bandwidth_min_at), ("bandwidth_max", worst.bandwidth_max_at),
                        ("phase_margin", worst.phase_margin_at)):
        print(f"# {name} at N = {place.ratio}, band {place.band}, vctrl {place.vctrl:.3f} V")

    # phase noise and jitter at the lock point of N = 20
    locked = runs[noise_runs.RATIO]
    if locked["calibration_failed"] or locked["lock_time_s"] is None:
        print(f"# no jitter_ps or phase_noise_dbc: the loop did not lock at N = {noise_runs.RATIO}")
    else:
        estimate = noise_runs.estimate(corner, folder / "noise", fit, locked["band"], locked["vctrl"])
        noise_runs.save(estimate, folder / "noise" / "noise.json")
        for line in noise_runs.report_lines(estimate):
            print(line)

    # temperature ramps from the band chosen at 25 C
    chosen = lock_runs(fit, folder / "lock_25c", ratios=(DRIFT_RATIO,), temp_c=DRIFT_START_C)[DRIFT_RATIO]
    if chosen["calibration_failed"] or chosen["lock_time_s"] is None:
        print(f"# no drift figures: the loop did not lock at {DRIFT_START_C:.0f} C")
    else:
        ramps = [metrics.temperature_ramp(fit, chosen["band"], end, ratio=DRIFT_RATIO, start_c=DRIFT_START_C)
                 for end in DRIFT_ENDS_C]
        for end, ramp in zip(DRIFT_ENDS_C, ramps):
            print(f"# ramp to {end:.0f} C on band {chosen['band']}: {ramp.slips} slips, "
                  f"{ramp.margin_mv:.1f} mV inside, vctrl ends at {ramp.end_vctrl:.3f} V")
        print(f"drift_band = {chosen['band']}")
        print(f"drift_slips = {sum(ramp.slips for ramp in ramps)}")
        print(f"drift_margin_mv = {min(ramp.margin_mv for ramp in ramps):.1f}")

    print(f"# model bench took {time.perf_counter() - clock:.0f} s")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimulationError, FitError, LogicError, ValueError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
