"""Gyrex at register level: model.control and the time-step loop model, one reference period a step."""

import math
import numbers
from typing import NamedTuple

import numpy as np

from model.control import (BAND, BAND_USED, BYPASS, CONTROL, ENABLE, OVERRIDE, POWERDOWN, RATIO, RATIO_CODES,
                           RECALIBRATE, STATUS, STATUS_BITS, WINDOW_FLAGS, ControlInputs, GyrexControl)
from model.timestep import RingTable, TimeStepLoop

__all__ = ["Gyrex", "Trace", "CONTROL", "RATIO", "BAND", "STATUS", "BAND_USED", "ENABLE", "POWERDOWN", "BYPASS",
           "RECALIBRATE", "OVERRIDE", "RATIO_CODES", "STATUS_BITS"]


class Trace(NamedTuple):
    """One row a reference period, as numpy arrays: the logic's outputs and status bits just after the period's
    rising edge at time_s, and the loop's vctrl and output frequency at the period's end."""

    time_s: np.ndarray
    frequency_hz: np.ndarray
    vctrl_v: np.ndarray
    phase_error_s: np.ndarray
    band: np.ndarray
    ratio: np.ndarray
    analog_enable: np.ndarray
    preset: np.ndarray
    select_vco: np.ndarray
    select_ref: np.ndarray
    locked: np.ndarray
    lock_lost: np.ndarray
    reband_needed: np.ndarray
    calibration_failed: np.ndarray
    bad_write: np.ndarray
    band_valid: np.ndarray
    outer_low: np.ndarray
    inner_low: np.ndarray
    inner_high: np.ndarray
    outer_high: np.ndarray


FLOAT_FIELDS = ("time_s", "frequency_hz", "vctrl_v", "phase_error_s")
STATUS_FIELDS = Trace._fields[10:]


def bus_check(name, value, highest):
    if isinstance(value, bool) or not isinstance(value, numbers.Integral) or not 0 <= value <= highest:
        raise ValueError(f"bus {name} {value!r} is not an integer from 0 to {highest}")


class Gyrex:
    """The PLL as an integrator drives it: register writes and reads on the reference clock, and runs.

    Each bus operation takes one reference period, as the PHY's bus does, and run() keeps the bus idle. The output
    frequency is the ring's at the loop's vctrl and band while select_vco is high, the reference while select_ref
    is high, and 0 while both are low.
    """

    def __init__(self, fit, temp_c=None):
        self.fit = fit
        self.period_s = 1 / fit.reference_hz
        self.control = GyrexControl()
        self.loop = TimeStepLoop(fit, ratio=20, band=4, temp_c=temp_c)
        self.ring = RingTable(fit)
        self.flags = dict.fromkeys(WINDOW_FLAGS, 0)
        self.fb_rises = ()
        self.rows = []

    @property
    def temp_c(self):
        return self.loop.temp_c

    @temp_c.setter
    def temp_c(self, value):
        self.loop.temp_c = value

    @property
    def time_s(self):
        return self.loop.time_s

    # bus
    # model.control masks the address to 3 bits and the data to 16 as the wires would, which would alias a caller's
    # mistake into another register or code, so both are refused here before a period is spent.
    def write(self, address, data):
        bus_check("address", address, BAND_USED)
        bus_check("data", data, 0xFFFF)
        self.cycle(ControlInputs(bus_write=1, bus_address=address, bus_write_data=data))

    def read(self, address):
        bus_check("address", address, BAND_USED)
        return self.cycle(ControlInputs(bus_address=address)).bus_read_data

    def run(self, seconds):
        """Runs for seconds, in whole reference periods, and returns their trace."""
        first = len(self.rows)
        for _ in range(math.ceil(seconds / self.period_s - 1e-9)):
            self.cycle(ControlInputs())
        return self.trace(first)

    def trace(self, first=0):
        """The trace from period first on, by default every period so far."""
        rows = self.rows[first:]
        columns = {}
        for index, name in enumerate(Trace._fields):
            kind = float if name in FLOAT_FIELDS else int
            columns[name] = np.array([row[index] for row in rows], dtype=kind)
        return Trace(**columns)

    # one reference period
    def cycle(self, bus):
        """The rising edge with the bus pins of bus, then the loop over the period that it starts."""
        loop = self.loop
        outputs = self.control.clock(bus._replace(fb_rises=self.fb_rises, **self.flags))
        status = self.control.read(STATUS)

        loop.enable = bool(outputs.analog_enable)
        loop.preset = bool(outputs.preset)
        loop.divider_reset = bool(outputs.divider_reset)
        loop.band = outputs.band
        loop.ratio = 2 * outputs.m
        step = loop.step()

        self.fb_rises = tuple((rise - step.start_s) / self.period_s for rise in step.fb_rise_s)
        self.flags = {name: int(step.flags[name]) for name in WINDOW_FLAGS}

        if outputs.select_vco:
            self.ring.select(outputs.band, loop.temp_c)
            frequency = self.ring(step.vctrl)
        elif outputs.select_ref:
            frequency = self.fit.reference_hz
        else:
            frequency = 0.0
        error = math.nan if step.phase_error_s is None else step.phase_error_s
        bits = [(status >> STATUS_BITS[name]) & 1 for name in STATUS_FIELDS]
        self.rows.append((step.start_s, frequency, step.vctrl, error, outputs.band, 2 * outputs.m,
                          outputs.analog_enable, outputs.preset, outputs.select_vco, outputs.select_ref, *bits))
        return outputs
