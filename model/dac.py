"""Static transfer of krisetdac at the load node and at the buffered output.

Source k carries I_k(v) = w_k I_u (1 + e_k) - g_k v into a load node at v, so the load
node at a code solves v = R_L sum_on I_k(v), that is

    v(code) = R_L sum_on w_k I_u (1 + e_k) / (1 + R_L sum_on g_k).

The buffer gives x = G v + V_os above code 16. Below it the output stage leaves
saturation and the output stays above x by V_f exp(-G v / V_d), with V_f the shortfall
at code 0.
"""

from dataclasses import dataclass, field

import numpy as np

from analysis.measure import MeasureError

from .trim import SOURCE_UNITS

CODES = 256
WEIGHTS = np.array(SOURCE_UNITS, dtype=float)
THERMOMETER = 15


def enables(code):
    """Which sources a code steers to the load: s0 to s14 by the four MSBs, s15 to s18 by bits 3 to 0."""
    code = int(code)
    if not 0 <= code < CODES:
        raise MeasureError(f"code {code} is outside 0 to {CODES - 1}")
    msbs = code >> 4
    thermometer = [k < msbs for k in range(THERMOMETER)]
    binary = [bool(code >> bit & 1) for bit in (3, 2, 1, 0)]
    return np.array(thermometer + binary)


@dataclass
class Parameters:
    unit_amps: float
    errors: np.ndarray = field(repr=False)
    conductances: np.ndarray = field(repr=False)
    load_ohms: float
    buffer_gain: float
    buffer_offset_v: float
    floor_v: float
    floor_decay_v: float

    def __post_init__(self):
        self.errors = np.asarray(self.errors, dtype=float)
        self.conductances = np.asarray(self.conductances, dtype=float)
        for name, values in (("errors", self.errors), ("conductances", self.conductances)):
            if values.shape != WEIGHTS.shape or not np.all(np.isfinite(values)):
                raise MeasureError(f"{name} must hold {len(WEIGHTS)} finite values")
        for name in ("unit_amps", "load_ohms", "buffer_gain", "floor_decay_v"):
            value = getattr(self, name)
            if not (np.isfinite(value) and value > 0):
                raise MeasureError(f"{name} must be positive, not {value}")
        for name in ("buffer_offset_v", "floor_v"):
            if not np.isfinite(getattr(self, name)):
                raise MeasureError(f"{name} is not a finite number")


def currents(unit_amps, errors, conductances, load_v):
    """I_k = w_k I_u (1 + e_k) - g_k v, every source."""
    return WEIGHTS * unit_amps * (1 + np.asarray(errors)) - np.asarray(conductances) * load_v


def source_currents(parameters, load_v):
    """I_k at a load-node voltage, every source."""
    p = parameters
    return currents(p.unit_amps, p.errors, p.conductances, load_v)


def load_voltage(parameters, code):
    p, on = parameters, enables(code)
    drive = np.sum((WEIGHTS * p.unit_amps * (1 + p.errors))[on])
    return p.load_ohms * drive / (1 + p.load_ohms * np.sum(p.conductances[on]))


def output_voltage(parameters, code):
    p = parameters
    linear = p.buffer_gain * load_voltage(p, code)
    return linear + p.buffer_offset_v + p.floor_v * np.exp(-linear / p.floor_decay_v)


def transfer(parameters):
    """Load node and buffered output at every code."""
    load = np.array([load_voltage(parameters, code) for code in range(CODES)])
    out = np.array([output_voltage(parameters, code) for code in range(CODES)])
    return load, out


# parameters from test-mode and buffer readings

def source_terms(currents_high, currents_low, pin_high_v, pin_low_v):
    """I_u, e_k and g_k from each source read alone at the test pin at two voltages.

    The currents are extrapolated to 0 V along the line through the two readings."""
    high, low = (np.asarray(values, dtype=float) for values in (currents_high, currents_low))
    if high.shape != WEIGHTS.shape or low.shape != WEIGHTS.shape:
        raise MeasureError(f"expected {len(WEIGHTS)} currents at each test-pin voltage")
    if not (np.all(np.isfinite(high)) and np.all(np.isfinite(low))) or np.any(high <= 0) or np.any(low <= 0):
        raise MeasureError("every source current must be a positive finite number")
    if not pin_high_v > pin_low_v:
        raise MeasureError("the first test-pin voltage must be the higher")
    conductances = (low - high) / (pin_high_v - pin_low_v)
    at_zero = low + conductances * pin_low_v
    unit = at_zero.sum() / WEIGHTS.sum()
    return unit, at_zero / (WEIGHTS * unit) - 1, conductances


def load_resistance(load_v, currents_at_load):
    """R_L from the load node at a code and the currents its sources carry there."""
    total = float(np.sum(currents_at_load))
    if not (np.isfinite(load_v) and load_v > 0 and np.isfinite(total) and total > 0):
        raise MeasureError("the load reading needs a positive voltage and current")
    return load_v / total


def buffer_terms(load_v, out_v, codes):
    """G and V_os from the two highest codes read, V_f and V_d from the two lowest.

    Four codes are read, rising or falling in any order, and the lowest should be 0."""
    load_v, out_v, codes = (np.asarray(values, dtype=float) for values in (load_v, out_v, codes))
    if not load_v.shape == out_v.shape == codes.shape == (4,):
        raise MeasureError("the buffer is read at four codes")
    if not (np.all(np.isfinite(load_v)) and np.all(np.isfinite(out_v))):
        raise MeasureError("a buffer reading is not a finite number")
    order = np.argsort(codes)
    load_v, out_v = load_v[order], out_v[order]
    if load_v[3] - load_v[2] <= 0:
        raise MeasureError("the two highest codes must give different load voltages")
    gain = (out_v[3] - out_v[2]) / (load_v[3] - load_v[2])
    offset = out_v[3] - gain * load_v[3]
    shortfall = out_v[:2] - (gain * load_v[:2] + offset)
    if not (shortfall[0] > shortfall[1] > 0):
        raise MeasureError("the output's shortfall must fall from the lowest code to the next")
    decay = gain * (load_v[1] - load_v[0]) / np.log(shortfall[0] / shortfall[1])
    floor = shortfall[0] / np.exp(-gain * load_v[0] / decay)
    return gain, offset, floor, decay
