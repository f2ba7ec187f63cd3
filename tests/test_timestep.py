import dataclasses
import math

import numpy as np
import pytest

from model import metrics
from model.parameters import FitError
from model.sampled import LoopGain
from model.timestep import RingTable, TimeStepLoop
from tests.synthetic import typical_fit

PERIOD = 20e-9


def lock_voltage(fit, band, ratio, temp_c=25.0):
    """vctrl at which the synthetic ring, linear in vctrl, runs at ratio times the reference."""
    centre = fit.ring_frequency(band, 0.6, temp_c)
    return 0.6 + (ratio * fit.reference_hz / centre - 1) / 0.82


def locked(fit, ratio=20, band=4, periods=400, **options):
    loop = TimeStepLoop(fit, ratio=ratio, band=band, **options)
    trace = metrics.acquire(loop, periods)
    return loop, trace


def run(loop, periods):
    return [loop.step() for _ in range(periods)]


def test_ring_table_matches_the_fit():
    fit = typical_fit()
    table = RingTable(fit)
    for code in (0, 4, 7):
        for temp in (-60.0, -40.0, 0.0, 25.0, 90.0, 125.0, 150.0):
            table.select(code, temp)
            for vctrl in np.linspace(-0.3, 1.5, 31):
                assert table(vctrl) == pytest.approx(fit.ring_frequency(code, vctrl, temp), rel=1e-12)


def test_ring_curve_passes_a_cubic_tuning_curve_exactly():
    """A cubic through the seven fitted points comes back exactly, gain included, in the fit and in the time-step
    model's table; PCHIP, the interpolant before, puts the gain up to 2.7% off on this curve."""
    vdd = 1.2
    points = np.linspace(0.2 * vdd, 0.8 * vdd, 7)

    def curve(v):
        x = v - 0.6
        return 1e9 * (1 + 1.1 * x - 1.4 * x * x + 0.5 * x * x * x)

    def slope(v):
        x = v - 0.6
        return 1e9 * (1.1 - 2.8 * x + 1.5 * x * x)

    fit = dataclasses.replace(typical_fit(), ring_temps_c=[25.0],
                              ring_hz=[[[curve(v) * 1.094 ** (4 - code) for v in points] for code in range(8)]])
    table = RingTable(fit)
    table.select(4, 25.0)
    for vctrl in np.linspace(0.25, 0.95, 15):
        assert fit.ring_frequency(4, vctrl) == pytest.approx(curve(vctrl), rel=1e-9)
        assert table(vctrl) == pytest.approx(curve(vctrl), rel=1e-9)
        assert fit.ring_gain(4, vctrl, delta=1e-4) == pytest.approx(slope(vctrl), rel=1e-4)


# start-up and acquisition

def test_acquires_from_preset_with_a_phase_error():
    fit = typical_fit()
    loop, trace = locked(fit, periods=300)
    assert trace.errors_s[0] > 1e-9
    settle = metrics.lock_time(trace.times_s, trace.errors_s, 1e-12) - trace.release_s
    assert 0.3e-6 < settle < 3e-6
    assert abs(trace.errors_s[-1]) < 1e-13
    assert loop.vctrl == pytest.approx(lock_voltage(fit, 4, 20), abs=1e-5)


@pytest.mark.parametrize("ratio, band", [(16, 4), (20, 3), (20, 5)])
def test_acquires_from_a_frequency_error(ratio, band):
    fit = typical_fit()
    start = fit.ring_frequency(band, fit.preset_v) / (ratio * fit.reference_hz) - 1
    assert abs(start) > 0.08
    loop, trace = locked(fit, ratio=ratio, band=band, periods=400)
    assert metrics.lock_time(trace.times_s, trace.errors_s, 1e-12) - trace.release_s < 5e-6
    assert loop.vctrl == pytest.approx(lock_voltage(fit, band, ratio), abs=1e-5)


@pytest.mark.parametrize("start", [0.15, 1.1])
def test_acquires_from_either_end_without_preset(start):
    fit = typical_fit()
    loop = TimeStepLoop(fit, ratio=20, band=4)
    loop.vctrl = loop.vcap = start
    loop.enable, loop.divider_reset = True, True
    loop.step()
    loop.divider_reset = False
    cycles = run(loop, 600)
    assert abs(fit.ring_frequency(4, start) / 1e9 - 1) > 0.3
    assert sum(cycle.slipped for cycle in cycles) >= 1
    assert all(len(cycle.fb_rise_s) == 1 and not cycle.slipped for cycle in cycles[-100:])
    assert abs(cycles[-1].phase_error_s) < 1e-13
    assert loop.vctrl == pytest.approx(lock_voltage(fit, 4, 20), abs=1e-5)


@pytest.mark.parametrize("offset", [40e-12, -40e-12])
def test_static_offset_locks_fb_late_by_the_offset(offset):
    fit = typical_fit(offset_s=offset)
    assert fit.static_offset() == pytest.approx(offset)
    loop, trace = locked(fit, periods=500)
    cycles = run(loop, 5)
    assert [cycle.phase_error_s for cycle in cycles] == pytest.approx([offset] * 5, abs=0.2e-12)
    starts = np.array([cycle.start_s for cycle in cycles] + [loop.time_s])
    for edge in (edge for cycle in cycles for edge in cycle.fb_rise_s):
        assert edge - starts[np.argmin(np.abs(starts - edge))] == pytest.approx(offset, abs=0.2e-12)


def test_phase_step_follows_the_sampled_loop():
    fit = typical_fit()
    loop, _ = locked(fit)
    step = 200e-12
    loop.period_s = PERIOD + step
    loop.step()
    loop.period_s = PERIOD
    cycles = run(loop, 75)
    times = [cycle.start_s for cycle in cycles]
    errors = [cycle.phase_error_s for cycle in cycles]
    assert errors[0] == pytest.approx(-step, abs=1e-15)

    gain = LoopGain.from_fit(fit, 4, 20, loop.vctrl)
    expected = -step * gain.step_response(75)
    assert metrics.model_error_pct(times, errors, times, expected, times[0], times[-1]) < 1
    doubled = -step * dataclasses.replace(gain, detector_gain=2 * gain.detector_gain).step_response(75)
    assert metrics.model_error_pct(times, doubled, times, errors, times[0], times[-1]) > 20


@pytest.mark.parametrize("band", [3, 5])
def test_fb_edges_hold_to_a_picosecond_with_short_pieces(band):
    fit = typical_fit()
    traces = []
    for piece in (PERIOD, 0.1e-9):
        loop = TimeStepLoop(fit, ratio=20, band=band)
        loop.longest_piece_s = piece
        traces.append(metrics.acquire(loop, 150).errors_s)
    coarse, fine = (np.array(trace, dtype=float) for trace in traces)
    assert np.abs(fine).max() > 1e-9
    assert np.max(np.abs(coarse - fine)) < 0.01e-12


# divider, preset and enable

def released(cycles, periods=3):
    """A loop held in preset, the divider released after three periods; the release time and the fb edges of
    the periods after it."""
    fit = dataclasses.replace(typical_fit(), preset_tau_s=1.0, divider_release_cycles=cycles)
    loop = TimeStepLoop(fit, ratio=20, band=4)
    loop.enable, loop.preset, loop.divider_reset = True, True, True
    assert all(not cycle.fb_rise_s and not cycle.fb_fall_s for cycle in run(loop, 3))
    loop.divider_reset = False
    release = loop.time_s
    steps = run(loop, periods)
    rises = [edge for cycle in steps for edge in cycle.fb_rise_s]
    falls = [edge for cycle in steps for edge in cycle.fb_fall_s]
    return loop, release, rises, falls


@pytest.mark.parametrize("cycles", [0.5, 3.0])
def test_first_fb_edge_after_divider_release(cycles):
    loop, release, rises, falls = released(cycles)
    fit = loop.fit
    frequency = fit.ring_frequency(4, fit.preset_v)
    assert rises[0] == pytest.approx(release + cycles / frequency + fit.divider_delay_s, abs=1e-15)
    assert np.diff(rises) == pytest.approx([20 / frequency] * (len(rises) - 1), abs=1e-15)
    assert len(rises) == 3
    assert falls[0] == pytest.approx(rises[0] + 10 / frequency, abs=1e-15)


@pytest.mark.parametrize("first, second", [(0.5, 3.0), (3.0, 0.5)])
def test_first_fb_rise_moves_with_the_fitted_release_count(first, second):
    frequency = typical_fit().ring_frequency(4, typical_fit().preset_v)
    (_, release, early, _), (_, again, late, _) = released(first), released(second)
    assert release == again
    assert early[0] - late[0] == pytest.approx((first - second) / frequency, abs=1e-15)


@pytest.mark.parametrize("cycles, forced", [(2.0, False), (9.5, False), (12.0, True)])
def test_divider_reset_pulls_a_high_fb_low_after_the_delay(cycles, forced):
    """Reset one period after the release. At 2 cycles fb has already fallen, at 9.5 it falls on its own count
    just before the reset would pull it, and at 12 the reset pulls it low one divider delay after the edge."""
    loop, release, rises, falls = released(cycles, periods=1)
    fit = loop.fit
    frequency = fit.ring_frequency(4, fit.preset_v)
    assert rises == [pytest.approx(release + cycles / frequency + fit.divider_delay_s, abs=1e-15)]
    loop.divider_reset = True
    held = run(loop, 3)
    assert not any(cycle.fb_rise_s for cycle in held)
    falls += [edge for cycle in held for edge in cycle.fb_fall_s]
    wanted = release + PERIOD + fit.divider_delay_s if forced else rises[0] + 10 / frequency
    assert falls == [pytest.approx(wanted, abs=1e-15)]

    # released again, fb rises on the fitted count from the new release
    loop.divider_reset = False
    again = loop.time_s
    rises = [edge for cycle in run(loop, 2) for edge in cycle.fb_rise_s]
    assert rises[0] == pytest.approx(again + cycles / frequency + fit.divider_delay_s, abs=1e-15)


@pytest.mark.parametrize("offset", [0.4e-9, -0.4e-9])
def test_fb_edges_reported_where_the_logic_sees_them(offset):
    fit = typical_fit()
    loop, _ = locked(fit, fb_offset_s=offset)
    cycles = run(loop, 5)
    assert all(len(cycle.fb_rise_s) == 1 and len(cycle.fb_fall_s) == 1 for cycle in cycles)
    assert all(cycle.start_s <= cycle.fb_rise_s[0] < cycle.start_s + PERIOD for cycle in cycles)
    assert all(cycle.start_s <= cycle.fb_fall_s[0] < cycle.start_s + PERIOD for cycle in cycles)

    # each rise sits the offset from its nearest reference edge
    rises = np.array([cycle.fb_rise_s[0] for cycle in cycles])
    falls = np.array([cycle.fb_fall_s[0] for cycle in cycles])
    edges = np.array([cycle.start_s for cycle in cycles] + [loop.time_s])
    nearest = edges[np.abs(edges[None, :] - rises[:, None]).argmin(axis=1)]
    assert rises - nearest == pytest.approx([offset] * 5, abs=1e-13)
    following = np.array([falls[falls > rise].min() for rise in rises if np.any(falls > rise)])
    assert following - rises[:following.size] == pytest.approx([10 / 1e9] * following.size, abs=1e-13)
    assert following.size >= 4
    assert all(abs(cycle.phase_error_s) < 1e-13 for cycle in cycles)


def test_offset_beyond_the_divider_delay_is_refused():
    loop = TimeStepLoop(typical_fit(), fb_offset_s=-2e-9)
    with pytest.raises(FitError):
        loop.step()


def test_preset_relaxes_onto_the_preset_voltage():
    fit = typical_fit()
    loop = TimeStepLoop(fit)
    loop.vctrl, loop.vcap = 0.9, 0.3
    loop.enable, loop.preset = True, True
    cycles = run(loop, 5)
    for index, cycle in enumerate(cycles, start=1):
        decay = math.exp(-index * PERIOD / fit.preset_tau_s)
        assert cycle.vctrl == pytest.approx(0.6 + 0.3 * decay, abs=1e-12)
        assert cycle.vcap == pytest.approx(0.6 - 0.3 * decay, abs=1e-12)


def test_disabled_loop_holds_and_gives_no_edges():
    fit = typical_fit()
    loop, _ = locked(fit, periods=100)
    loop.vctrl, loop.vcap = 0.7, 0.65
    loop.enable = False
    cycles = run(loop, 10)
    assert all(not cycle.fb_rise_s and not cycle.fb_fall_s and not cycle.slipped for cycle in cycles)

    # the first reference edge may still close a pair opened by the last fb edge
    assert all(cycle.phase_error_s is None for cycle in cycles[1:])
    assert (cycles[-1].vctrl, cycles[-1].vcap) == (0.7, 0.65)
    assert not any(cycles[-1].flags.values())


@pytest.mark.parametrize("vcap, raised", [
    (0.23, {"outer_low", "inner_low"}), (0.30, {"inner_low"}), (0.60, set()), (0.85, {"inner_high"}),
    (0.97, {"inner_high", "outer_high"}),
])
def test_window_flags_on_vcap(vcap, raised):
    fit = dataclasses.replace(typical_fit(), preset_tau_s=1.0)
    loop = TimeStepLoop(fit)
    loop.vctrl = loop.vcap = vcap
    loop.enable, loop.preset, loop.divider_reset = True, True, True
    flags = loop.step().flags
    assert {name for name, value in flags.items() if value} == raised


# slips

@pytest.mark.parametrize("band", [3, 5])
def test_open_loop_slips_at_the_beat_frequency(band):
    fit = typical_fit()
    loop = TimeStepLoop(fit, ratio=20, band=band)
    loop.enable, loop.preset, loop.divider_reset = True, True, True
    run(loop, 2)
    loop.divider_reset = False
    run(loop, 3)
    cycles = run(loop, 200)
    beat = abs(fit.ring_frequency(band, fit.preset_v) / 20 - fit.reference_hz)
    assert sum(cycle.slipped for cycle in cycles) == pytest.approx(200 * PERIOD * beat, abs=1.01)
    errors = [cycle.phase_error_s for cycle in cycles if cycle.phase_error_s is not None]
    assert metrics.slips(errors, PERIOD) == pytest.approx(200 * PERIOD * beat, abs=1.01)


def test_locked_loop_does_not_slip():
    loop, _ = locked(typical_fit(), periods=200)
    assert not any(cycle.slipped for cycle in run(loop, 200))


def test_bad_controls_raise():
    loop = TimeStepLoop(typical_fit())
    loop.ratio = 17
    with pytest.raises(FitError):
        loop.step()
    loop.ratio, loop.band = 20, 8
    with pytest.raises(FitError):
        loop.step()
    loop.band, loop.temp_c = 4, float("nan")
    with pytest.raises(FitError):
        loop.step()


@pytest.mark.parametrize("start, raised", [(0.79, False), (0.81, True)])
def test_window_flags_sample_vcap_half_a_period_in(start, raised):
    """vcap relaxes from start to 0.6 with 100 ns; only at 10 ns do the two starts fall either side of 0.78."""
    fit = dataclasses.replace(typical_fit(), preset_tau_s=100e-9)
    loop = TimeStepLoop(fit)
    loop.vctrl, loop.vcap = 0.6, start
    loop.enable, loop.preset, loop.divider_reset = True, True, True
    assert loop.step().flags["inner_high"] == raised


@pytest.mark.parametrize("error", [-1.2e-9, -0.3e-9, -4e-12, 0.0, 0.25e-9])
def test_a_placed_loop_follows_the_running_one(error):
    """Placed on a reference edge from a running loop's vctrl, vcap and edge error, fb early or late, the loop's
    next edges agree within half a picosecond. An fb later than the divider's delay, whose count is still running,
    or earlier than half a period is refused."""
    fit = typical_fit()
    loop, _ = locked(fit)
    cycles = []
    for edge in range(60):
        loop.period_s = PERIOD + (error if edge == 40 else 0.0)
        cycles.append(loop.step())
    placed = TimeStepLoop(fit, ratio=20, band=4)
    placed.time_s = cycles[41].start_s
    placed.place(cycles[40].vctrl, cycles[40].vcap, cycles[41].phase_error_s)
    assert cycles[41].phase_error_s == pytest.approx(-error, abs=10e-12)
    for cycle in cycles[41:]:
        assert placed.step().phase_error_s == pytest.approx(cycle.phase_error_s, abs=0.5e-12)
    for wrong in (fit.divider_delay_s + 1e-12, -0.6 * PERIOD):
        with pytest.raises(FitError):
            placed.place(0.6, 0.6, wrong)
