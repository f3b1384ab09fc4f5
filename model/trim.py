"""Trim code of krisetdac from its test-mode readings.

Each trim step moves the reference current by 0.5 %, so a tap at code c sits
R_tap(c) = R_tap(16) / (1 + 0.005 (c - 16)) above the ladder's bottom, and the
load is R_tap(16) / 32. The readings may be taken at any trim code."""

import numpy as np

from analysis.measure import MeasureError

STEP = 0.005
NOMINAL_CODE = 16
CODES = 32
LADDER_TO_LOAD = 32
GAIN = 2.0
SOURCE_UNITS = (16,) * 15 + (8, 4, 2, 1)
REFERENCE_UNITS = 16


def scale(code):
    """Reference current at a trim code, relative to code 16."""
    return 1.0 + STEP * (np.asarray(code, dtype=float) - NOMINAL_CODE)


def tap_resistance(current_low, current_high, step_volts, switch_ohms):
    """R_tap from the reference step: the ladder current with its bottom at 0 V and at step_volts.

    The bottom switch's nominal on-resistance is subtracted."""
    for value in (current_low, current_high, step_volts, switch_ohms):
        if not np.isfinite(value):
            raise MeasureError("a reference-step reading is not a finite number")
    if step_volts <= 0 or current_low <= current_high:
        raise MeasureError("the ladder current must fall when its bottom is raised")
    return step_volts / (current_low - current_high) - switch_ohms


def unit_current(source_currents):
    """Mean unit current of the 19 sources, each read alone at the test pin."""
    currents = np.asarray(source_currents, dtype=float)
    if currents.shape != (len(SOURCE_UNITS),):
        raise MeasureError(f"expected {len(SOURCE_UNITS)} source currents, got {currents.size}")
    if not np.all(np.isfinite(currents)) or np.any(currents <= 0):
        raise MeasureError("every source current must be a positive finite number")
    return float(currents.sum() / sum(SOURCE_UNITS))


def output_slope(tap_ohms, unit_amps, read_code, code=None):
    """Slope of the buffered output in volts per code at a trim code (default: the reading's)."""
    if not 0 <= read_code < CODES or code is not None and not 0 <= code < CODES:
        raise MeasureError("trim codes run from 0 to 31")
    nominal_tap = tap_ohms * scale(read_code)
    code = read_code if code is None else code
    return float(GAIN * nominal_tap / LADDER_TO_LOAD * unit_amps * scale(code) / scale(read_code))


def trim_code(tap_ohms, unit_amps, read_code, target_slope):
    """The trim code whose output slope lies nearest the target, and whether it had to be clipped."""
    if not (np.isfinite(tap_ohms) and tap_ohms > 0 and np.isfinite(unit_amps) and unit_amps > 0):
        raise MeasureError("the tap resistance and the unit current must be positive")
    if not (np.isfinite(target_slope) and target_slope > 0):
        raise MeasureError("the target slope must be positive")
    at_nominal = output_slope(tap_ohms, unit_amps, read_code, NOMINAL_CODE)
    wanted = NOMINAL_CODE + (target_slope / at_nominal - 1.0) / STEP
    code = int(np.floor(wanted + 0.5))
    clipped = min(max(code, 0), CODES - 1)
    return clipped, clipped != code
