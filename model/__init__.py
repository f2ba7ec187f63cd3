"""Gyrex loop model: fitted parameters, the sampled and time-step loops, and the PLL at register level."""

from model.device import (BAND, BAND_USED, BYPASS, CONTROL, ENABLE, OVERRIDE, POWERDOWN, RATIO, RATIO_CODES,
                          RECALIBRATE, STATUS, STATUS_BITS, Gyrex, Trace)
from model.parameters import LoopFit, load_corner

__all__ = ["Gyrex", "Trace", "LoopFit", "load_corner", "CONTROL", "RATIO", "BAND", "STATUS", "BAND_USED", "ENABLE",
           "POWERDOWN", "BYPASS", "RECALIBRATE", "OVERRIDE", "RATIO_CODES", "STATUS_BITS"]
