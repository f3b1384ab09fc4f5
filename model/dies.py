"""Yield of krisetdac over mismatch: whole dies drawn from the spreads of the block Monte Carlo runs.

Every unit current and every resistor unit is drawn on its own,

    I_i = I_u (1 + e_i),  e_i ~ N(0, s_u),        R_j = R_u (1 + r_j),  r_j ~ N(0, s_R),

and the buffer's output offset V_os ~ N(m_os, s_os). Source k's error e_k is the mean of its own
w_k units. The reference loop holds the 16 reference units at vref / R_tap, with R_tap the 32
units from the ladder's bottom to tap 16, so that at trim code c

    I_u = vref / (16 R_tap (1 + e_ref)) * scale(c),

e_ref being the reference units' mean error. The load R_L is five parallel strings of five units
and the buffer's gain is G = (1 + R_top / R_bottom)(1 + d_G), 16 units a side, d_G being the
amplifier's own gain error. Test mode reads the 19 currents w_k I_u (1 + e_k) and R_tap at code
16, and the trim code follows from model/trim.py. It cannot see R_L 32 / R_tap or G / 2.
The output conductances and the buffer's low-code shortfall are taken as zero: the model bench
reads under 0.04 nS for every source at tt, and a shortfall of 3.3 mV at code 0 that is
under 1 uV by code 16.
"""

import json
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from analysis.measure import MeasureError, best_fit, linearity
from analysis.post import FIT_FIRST, FULL_SCALE, LSB_OUT

from . import dac, trim

DIES = 1000
SEED = 1
VREF = FULL_SCALE
TARGET_SLOPE = LSB_OUT
TEST_PIN = 0.3
REFERENCE_UNITS = trim.REFERENCE_UNITS
SOURCE_UNITS = sum(trim.SOURCE_UNITS)
LADDER_UNITS = trim.LADDER_TO_LOAD
LOAD_STRINGS = 5
LOAD_STRING_UNITS = 5
FEEDBACK_UNITS = 16
# the shortfall is zero, so its decay only needs to be a valid number
FLOOR_DECAY_V = 8e-3

FIGURES = ("inl_lsb", "dnl_lsb", "offset_mv", "gain_error_pct", "trim_code")


@dataclass(frozen=True)
class Spreads:
    unit_sigma: float
    resistor_sigma: float
    resistor_ohms: float
    offset_mean_v: float
    offset_sigma_v: float
    buffer_gain_error: float


def read_spreads(path):
    """The spreads written by `python3 -m analysis.blocks collect`."""
    path = Path(path)
    try:
        data = json.loads(path.read_text())
        found = Spreads(
            unit_sigma=float(data["unit"]["sigma"]),
            resistor_sigma=float(data["resistor"]["sigma"]),
            resistor_ohms=float(data["resistor"]["mean_ohms"]),
            offset_mean_v=float(data["buffer"]["offset_mean_v"]),
            offset_sigma_v=float(data["buffer"]["offset_sigma_v"]),
            buffer_gain_error=float(data["buffer"]["gain_mean"]) / trim.GAIN - 1,
        )
    except OSError as error:
        raise MeasureError(f"cannot read the spreads: {error}") from None
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path} is not a file of spreads: {error!r}") from None
    values = vars(found)
    if not all(np.isfinite(value) for value in values.values()):
        raise MeasureError(f"{path} holds a spread that is not a finite number")
    if min(found.unit_sigma, found.resistor_sigma, found.offset_sigma_v) < 0 or found.resistor_ohms <= 0:
        raise MeasureError(f"{path} holds a negative spread or resistance")
    return found


@dataclass
class Die:
    units: np.ndarray
    reference: np.ndarray
    load: np.ndarray
    ladder: np.ndarray
    top: np.ndarray
    bottom: np.ndarray
    offset_v: float


def draw(spreads, generator):
    """One die: unit errors in source order, resistor units in ohms, the buffer's offset."""
    s = spreads

    def resistors(*shape):
        return s.resistor_ohms * (1 + s.resistor_sigma * generator.standard_normal(shape))

    return Die(
        units=s.unit_sigma * generator.standard_normal(SOURCE_UNITS),
        reference=s.unit_sigma * generator.standard_normal(REFERENCE_UNITS),
        load=resistors(LOAD_STRINGS, LOAD_STRING_UNITS),
        ladder=resistors(LADDER_UNITS),
        top=resistors(FEEDBACK_UNITS),
        bottom=resistors(FEEDBACK_UNITS),
        offset_v=s.offset_mean_v + s.offset_sigma_v * generator.standard_normal(),
    )


def source_errors(units):
    """e_k, the mean error of each source's own units, s0 to s18."""
    bounds = np.cumsum((0,) + trim.SOURCE_UNITS)
    return np.array([units[start:end].mean() for start, end in zip(bounds, bounds[1:])])


def load_ohms(die):
    return 1 / np.sum(1 / die.load.sum(axis=1))


def tap_ohms(die):
    return die.ladder.sum()


def buffer_gain(die, spreads):
    return (1 + die.top.sum() / die.bottom.sum()) * (1 + spreads.buffer_gain_error)


def parameters(die, spreads, code=trim.NOMINAL_CODE):
    unit = VREF / (REFERENCE_UNITS * tap_ohms(die) * (1 + die.reference.mean())) * trim.scale(code)
    return dac.Parameters(unit_amps=float(unit), errors=source_errors(die.units),
                          conductances=np.zeros(len(dac.WEIGHTS)), load_ohms=float(load_ohms(die)),
                          buffer_gain=float(buffer_gain(die, spreads)), buffer_offset_v=float(die.offset_v),
                          floor_v=0.0, floor_decay_v=FLOOR_DECAY_V)


def test_mode(die, spreads):
    """The 19 source currents at the test pin and R_tap from the reference step, at trim code 16."""
    currents = dac.source_currents(parameters(die, spreads), TEST_PIN)
    low, high = VREF / tap_ohms(die), (VREF - TEST_PIN) / tap_ohms(die)
    return currents, trim.tap_resistance(low, high, TEST_PIN, 0.0)


def figures(die, spreads):
    """INL and DNL at the load node, best-fit offset, trim code and gain error after trim."""
    codes = np.arange(dac.CODES)
    upper = codes >= FIT_FIRST
    load, out = dac.transfer(parameters(die, spreads))
    static = linearity(codes, load)
    _, intercept = best_fit(codes[upper], out[upper])

    currents, tap = test_mode(die, spreads)
    code, _ = trim.trim_code(tap, trim.unit_current(currents), trim.NOMINAL_CODE, TARGET_SLOPE)
    _, trimmed = dac.transfer(parameters(die, spreads, code))
    slope, _ = best_fit(codes[upper], trimmed[upper])
    return {"inl_lsb": static["inl_lsb"], "dnl_lsb": static["dnl_lsb"], "offset_mv": intercept * 1e3,
            "gain_error_pct": (slope / TARGET_SLOPE - 1) * 100, "trim_code": float(code)}


def simulate(spreads, dies=DIES, seed=SEED):
    """Each figure over the dies; a die whose figures cannot be computed stays NaN and fails."""
    generator = np.random.default_rng(seed)
    results = {name: np.full(dies, np.nan) for name in FIGURES}
    for index in range(dies):
        die = draw(spreads, generator)
        try:
            found = figures(die, spreads)
        except MeasureError:
            continue
        for name in FIGURES:
            results[name][index] = found[name]
    return results


def statistics(values, low=None, high=None):
    """Mean, sigma, worst and 99.9 % point of the magnitude, and the count outside the limits."""
    values = np.asarray(values, dtype=float)
    finite = values[np.isfinite(values)]
    if not len(finite):
        raise MeasureError("no die gave this figure")
    outside = ~np.isfinite(values)
    if low is not None:
        outside |= values < low
    if high is not None:
        outside |= values > high
    return {"mean": float(finite.mean()), "sigma": float(finite.std(ddof=1)) if len(finite) > 1 else 0.0,
            "worst": float(finite[np.argmax(np.abs(finite))]), "point": float(np.percentile(np.abs(finite), 99.9)),
            "outside": int(outside.sum()), "dies": len(values)}
