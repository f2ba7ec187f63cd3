"""A hand-made typical fit for tests that need a loop but no transistor run."""

import numpy as np

from model.parameters import CODES, WINDOW_FRACTIONS, LoopFit


def typical_fit(gain_per_v=0.82, pump_a=25e-6, detector_scale=1.0, offset_s=0.0, drift_ppm_per_k=-200.0):
    vdd = 1.2
    temps = [-40.0, 25.0, 125.0]
    vctrl = list(np.linspace(0.2 * vdd, 0.8 * vdd, 7))
    centre = [998.5e6 * 1.094 ** (4 - code) for code in CODES]
    ring = [[[f * (1 + gain_per_v * (v - vdd / 2)) * (1 + drift_ppm_per_k * 1e-6 * (t - 25)) for v in vctrl]
             for f in centre] for t in temps]
    phase = [-400e-12, -200e-12, -100e-12, -50e-12, -20e-12, -10e-12, 0.0, 10e-12, 20e-12, 50e-12,
             100e-12, 200e-12, 400e-12]
    charge = [detector_scale * pump_a * (p - offset_s) for p in phase]
    return LoopFit(corner="typical", vdd=vdd, temp_c=25.0, ring_temps_c=temps, ring_vctrl_v=vctrl,
                   ring_hz=ring, phase_s=phase, charge_c=charge, icp_vctrl_v=vctrl,
                   icp_up_a=[pump_a] * 7, icp_down_a=[pump_a] * 7, resistor_ohm=14e3, c1_f=24e-12,
                   c2_f=1.2e-12, divider_delay_s=1.7e-9, divider_release_cycles=2.0, preset_v=vdd / 2,
                   preset_tau_s=120e-9,
                   window_v={name: fraction * vdd for name, fraction in WINDOW_FRACTIONS.items()},
                   source={"made": "tests/synthetic.py, by hand, no simulation"})
