import shutil

import pytest

from model import logic
from model.logic import LogicError
from tests.synthetic import typical_fit


# reset test
def test_parse_reset_log_names_the_unknown_outputs():
    text = "unknown band\nunknown select_ref\nreset_test cycles=605 unknown_outputs=2\n"
    assert logic.parse_reset_log(text) == ["band", "select_ref"]
    assert logic.parse_reset_log("reset_test cycles=605 unknown_outputs=0\n") == []


@pytest.mark.parametrize("text", ["", "unknown band\n",
                                  "reset_test cycles=605 unknown_outputs=1\n",
                                  "unknown band\nreset_test cycles=605 unknown_outputs=2\n",
                                  "unknown clock\nreset_test cycles=605 unknown_outputs=1\n",
                                  "reset_test cycles=605 unknown_outputs=x\n",
                                  "reset_test cycles=12 unknown_outputs=0\n"])
def test_parse_reset_log_refuses_garbled_or_short_runs(text):
    with pytest.raises(LogicError):
        logic.parse_reset_log(text)


def test_reset_bench_passes_the_logic_and_catches_a_missing_reset(tmp_path):
    assert logic.run_reset(tmp_path) == []

    broken = tmp_path / "broken"
    broken.mkdir()
    for source in logic.RTL:
        shutil.copy(source, broken / source.name)
    control = broken / "gyrex_control.sv"
    text = control.read_text()
    reset = "            select_vco <= 1'b0;\n            select_ref <= 1'b0;\n"
    assert reset in text
    control.write_text(text.replace(reset, "            select_vco <= 1'b0;\n"))
    assert logic.run_reset(broken, sorted(broken.glob("*.sv"))) == ["select_ref"]


def test_reset_bench_fails_without_sources(tmp_path):
    with pytest.raises(LogicError):
        logic.run_reset(tmp_path, [])


# edge error settling
def test_settle_time_known_answer_either_sign():
    times = [index * 20e-9 for index in range(200)]
    for sign in (1, -1):
        errors = [sign * (400e-12 if index < 60 else 10e-12) for index in range(200)]
        errors[70] = sign * 60e-12
        assert logic.settle_time(times, errors, hold_s=1e-6) == pytest.approx(71 * 20e-9)


def test_settle_time_missing_pair_counts_as_outside():
    times = [index * 20e-9 for index in range(200)]
    errors = [0.0] * 200
    errors[100] = None
    assert logic.settle_time(times, errors, hold_s=1e-6) == pytest.approx(101 * 20e-9)


def test_settle_time_needs_a_long_enough_tail():
    times = [index * 20e-9 for index in range(200)]
    errors = [1e-9] * 180 + [0.0] * 20
    assert logic.settle_time(times, errors, hold_s=1e-6) is None
    assert logic.settle_time(times, [1e-9] * 200) is None


@pytest.mark.parametrize("times, errors", [([], []), ([0.0, 1e-9], [0.0])])
def test_settle_time_refuses_empty_or_unequal_traces(times, errors):
    with pytest.raises(LogicError):
        logic.settle_time(times, errors)


# figures from the fit
def test_lock_vctrl_known_answer():
    fit = typical_fit()
    # code 4 runs 998.5 MHz at vdd/2 with 0.82 per volt
    assert logic.lock_vctrl(fit, 4, 20, 25.0) == pytest.approx(0.6 + (1e9 / 998.5e6 - 1) / 0.82, abs=1e-4)
    assert logic.lock_vctrl(fit, 0, 16, 25.0) is None


def test_period_ps():
    assert logic.period_ps(typical_fit()) == 20000
    fit = typical_fit()
    fit.reference_hz = 30e6
    with pytest.raises(LogicError):
        logic.period_ps(fit)


def test_slow_reference_fit_is_out_of_reach_of_every_band():
    fit = typical_fit()
    slow = logic.slow_reference_fit(fit)
    assert slow.reference_hz < fit.reference_hz
    assert logic.period_ps(slow) % 1000 == 0
    slowest = min(min(min(row) for row in table) for table in slow.ring_hz)
    # the search counts 32 reference cycles, so every band counts far above 32 + 4
    assert 32 * slowest / (20 * slow.reference_hz) > 36
    assert fit.reference_hz == 50e6


def test_ramp_setup_crosses_an_inner_threshold_in_either_temperature_order():
    fit = typical_fit(drift_ppm_per_k=-440)
    window = fit.window_v
    setups = [logic.ramp_setup(fit, temps=temps) for temps in ((-40.0, 125.0), (125.0, -40.0))]
    assert setups[0] == setups[1]
    setup = setups[0]
    assert setup is not None
    assert window["inner_low"] < setup["vctrl_start"] < window["inner_high"]
    crossed_high = window["inner_high"] < setup["vctrl_end"] < window["outer_high"]
    crossed_low = window["outer_low"] < setup["vctrl_end"] < window["inner_low"]
    assert crossed_high or crossed_low
    assert setup["margin_v"] >= logic.RAMP_MARGIN_V
    assert setup["vctrl_start"] == pytest.approx(logic.lock_vctrl(fit, setup["code"], setup["ratio"],
                                                                 setup["start_c"]), abs=1e-4)


def test_ramp_setup_none_when_the_drift_is_too_small():
    assert logic.ramp_setup(typical_fit(drift_ppm_per_k=-50)) is None
