"""Conversion figures from the whole converter's runs.

The code is read from the COUNT pins after VALID, and the mean supply current of a whole frame
gives the power.
"""
import math
import re

from . import calibrate

FIELDS_FS = (-1.0, -0.75, -0.5, -0.3, -0.05, 0.05, 0.3, 0.5, 0.75, 1.0)
SENS_V_PER_MT = 10e-3            # sensor model: 10 mV/mT differential, 2 kOhm each side
FULL_SCALE_MT = {10: 10.0, 1: 1.0}
CLK_PERIOD = 1e-6
FRAME = 50 * CLK_PERIOD
NBITS = 10


class ConvError(RuntimeError):
    """A run that failed, timed out, or printed what cannot be read."""


def decode_count(levels, vdd):
    """Two's-complement code from the COUNT pins' voltages, bit 0 first.

    Each level must lie within 20% of a rail; anything between is an unknown bit and fails.
    """
    if len(levels) != NBITS:
        raise ConvError(f"expected {NBITS} COUNT levels, got {len(levels)}")
    if not vdd > 0:
        raise ConvError(f"supply {vdd!r} is not positive")
    value = 0
    for i, v in enumerate(levels):
        if v is None or not math.isfinite(v):
            raise ConvError(f"COUNT{i} level is not a number: {v!r}")
        if v < 0.2 * vdd:
            bit = 0
        elif v > 0.8 * vdd:
            bit = 1
        else:
            raise ConvError(f"COUNT{i} at {v:.3f} V is neither 0 nor 1 (VDD {vdd} V)")
        value |= bit << i
    if value >= 1 << (NBITS - 1):
        value -= 1 << NBITS
    return value


_NUM = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


def parse_figures(log, names):
    """{name: float} for each 'name = number' line of an ngspice log; a missing name fails."""
    out = {}
    for name in names:
        hits = re.findall(rf"^\s*{re.escape(name)}\s*=\s*({_NUM})\s*$", log, flags=re.M)
        if not hits:
            raise ConvError(f"the run printed no '{name} = number'")
        out[name] = float(hits[-1])
    return out


def power_mw(mean_supply_current_a, vdd):
    """Mean supply power in mW from the mean current drawn (A, positive) and the supply (V)."""
    if not (math.isfinite(mean_supply_current_a) and mean_supply_current_a > 0):
        raise ConvError(f"mean supply current {mean_supply_current_a!r} is not a positive number")
    return mean_supply_current_a * vdd * 1e3


def figures(codes):
    """The conv bench's figures from a full set of codes: fs_code (both signs), function_ok,
    cal_err_pct."""
    fs_pos, fs_neg = calibrate.fs_codes(codes)
    return {
        "fs_code": (fs_pos, fs_neg),
        "function_ok": calibrate.function_ok(codes),
        "cal_err_pct": calibrate.cal_error_pct(codes),
    }
