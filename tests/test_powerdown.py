import numpy as np
import pytest

from benches import powerdown
from benches.spice import SimulationError

PERIOD = 20e-9
VDD = 1.26


def waves(temperature=125.0, clk_out_peak=0.0, periods=6):
    """A quiet 10 uA with a 1 ns, 90 uA pulse after each reference rise, so 14.5 uA on average."""
    time = np.arange(0, periods * PERIOD, 10e-12)
    phase = (time - 5e-9) % PERIOD
    current = -np.where((phase >= 0) & (phase < 1e-9) & (time >= 5e-9), 100e-6, 10e-6)
    ref = np.where((phase >= 0) & (phase < PERIOD / 2) & (time >= 5e-9), VDD, 0.0)
    clk_out = np.where(np.abs(time - 50e-9) < 1e-9, clk_out_peak, 0.0)
    zero = np.zeros_like(time)
    return {"time": time, "i(vsupply)": current, "v(ref)": ref, "v(clk_out)": clk_out, "v(xtop.tap)": zero,
            "v(fb)": zero, "v(temperature)": np.full_like(time, temperature)}


def test_average_and_quiet_current_of_a_known_pulse_train():
    wave = waves()
    start, stop = 5e-9 + PERIOD, 5e-9 + 5 * PERIOD
    assert -powerdown.average_current(wave["time"], wave["i(vsupply)"], start, stop) == pytest.approx(14.5e-6, rel=0.01)
    edges = [start + k * PERIOD for k in range(1, 4)]
    assert -powerdown.quiet_current(wave["time"], wave["i(vsupply)"], edges) == pytest.approx(10e-6, rel=0.01)


def test_a_window_outside_the_run_fails():
    wave = waves()
    with pytest.raises(SimulationError):
        powerdown.average_current(wave["time"], wave["i(vsupply)"], 100e-9, 200e-9)
    with pytest.raises(SimulationError):
        powerdown.quiet_current(wave["time"], wave["i(vsupply)"], [])


def test_the_run_is_checked_for_its_temperature_edges_and_quiet_outputs():
    start, stop = 4e-9 + PERIOD, 4e-9 + 5 * PERIOD
    ran_at, rises, highest = powerdown.check_powered_down(waves(), VDD, start, stop)
    assert ran_at == 125.0 and rises == 4 and highest["v(clk_out)"] == 0.0
    with pytest.raises(SimulationError, match="not at 125 C"):
        powerdown.check_powered_down(waves(temperature=-40.0), VDD, start, stop)
    with pytest.raises(SimulationError, match="clk_out"):
        powerdown.check_powered_down(waves(clk_out_peak=0.5), VDD, start, stop)
    stopped = waves()
    stopped["v(ref)"] = np.zeros_like(stopped["time"])
    with pytest.raises(SimulationError, match="reference rose 0 times"):
        powerdown.check_powered_down(stopped, VDD, start, stop)
