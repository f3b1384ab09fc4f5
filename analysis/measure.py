"""Static and dynamic figures of krisetdac from simulated waveforms."""

import numpy as np


class MeasureError(ValueError):
    """The input cannot give the figure asked for."""


def _vectors(*arrays, least=2):
    out = []
    for array in arrays:
        values = np.asarray(array, dtype=float) if not np.iscomplexobj(array) else np.asarray(array)
        if values.ndim != 1:
            raise MeasureError("expected one-dimensional data")
        out.append(values)
    if len({len(values) for values in out}) != 1:
        raise MeasureError("vectors of different lengths: " + ", ".join(str(len(v)) for v in out))
    if len(out[0]) < least:
        raise MeasureError(f"need at least {least} points, got {len(out[0])}")
    if not all(np.all(np.isfinite(values)) for values in out):
        raise MeasureError("data holds NaN or infinite values")
    return out


def best_fit(x, y):
    """Least-squares line through (x, y): (slope, intercept)."""
    x, y = _vectors(x, y)
    if np.ptp(x) == 0:
        raise MeasureError("all x values are equal")
    slope, intercept = np.polyfit(x, y, 1)
    return float(slope), float(intercept)


def linearity(codes, levels):
    """Best-fit INL and DNL in LSB, the LSB being the best-fit slope."""
    codes, levels = _vectors(codes, levels, least=3)
    if np.any(np.diff(codes) != 1):
        raise MeasureError("codes must be consecutive and rising")
    slope, intercept = best_fit(codes, levels)
    if slope == 0:
        raise MeasureError("the transfer curve is flat")
    inl = (levels - (slope * codes + intercept)) / slope
    dnl = np.diff(levels) / slope - 1.0
    return {
        "slope": slope,
        "intercept": intercept,
        "inl": inl,
        "dnl": dnl,
        "inl_lsb": float(np.max(np.abs(inl))),
        "dnl_lsb": float(np.max(np.abs(dnl))),
    }


def largest_difference(first, second):
    """Largest code-by-code distance between two curves of the same codes."""
    first, second = _vectors(first, second, least=1)
    return float(np.max(np.abs(first - second)))


def fit_deviation(codes, levels):
    """Largest distance of the levels from their own best-fit line, in the levels' unit."""
    slope, intercept = best_fit(codes, levels)
    codes, levels = _vectors(codes, levels)
    return float(np.max(np.abs(levels - (slope * codes + intercept))))


def sequence_error(codes, levels, lsb):
    """Worst distance, in LSB, of settled levels from a line of the ideal slope through their mean."""
    codes, levels = _vectors(codes, levels, least=2)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    line = levels.mean() + lsb * (codes - codes.mean())
    return float(np.max(np.abs(levels - line)) / lsb)


def step_error(codes, levels, lsb, widest=16):
    """Worst error, in LSB, of the steps between consecutive settled levels no more than widest codes apart."""
    codes, levels = _vectors(codes, levels, least=2)
    if lsb <= 0:
        raise MeasureError("the LSB must be positive")
    steps = np.diff(codes)
    near = (np.abs(steps) <= widest) & (steps != 0)
    if not near.any():
        raise MeasureError(f"no two consecutive codes lie within {widest} codes of each other")
    errors = np.diff(levels)[near] / lsb - steps[near]
    return float(np.max(np.abs(errors)))


def settling_time(time, signal, start, tolerance, final=None):
    """Time from start until the signal stays within tolerance of its final value.

    The final value is the last sample unless given."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if tolerance <= 0:
        raise MeasureError("the tolerance must be positive")
    if not time[0] <= start < time[-1]:
        raise MeasureError(f"the step at {start:g} s lies outside the record")
    target = signal[-1] if final is None else final
    window = time >= start
    outside = np.abs(signal[window] - target) > tolerance
    if not outside.any():
        return 0.0
    last = np.nonzero(outside)[0][-1]
    times, values = time[window], signal[window]
    if last == len(times) - 1:
        raise MeasureError("the signal never settles within the record")
    # interpolate the last exit from the band
    before, after = values[last] - target, values[last + 1] - target
    edge = tolerance if before > 0 else -tolerance
    share = (before - edge) / (before - after) if before != after else 0.0
    crossing = times[last] + share * (times[last + 1] - times[last])
    return float(crossing - start)


def double_injection(voltage_a, voltage_b, current_b):
    """Loop gain by Middlebrook's double injection.

    The probe source runs from node a (the side that returns the signal) to
    node b (the input of the forward path). voltage_a and voltage_b are the node
    voltages with 1 V injected in series; current_b is the current into the b
    side with 1 A injected into the junction."""
    voltage_a, voltage_b, current_b = _vectors(voltage_a, voltage_b, current_b, least=1)
    if np.any(voltage_b == 0) or np.any(current_b == 0):
        raise MeasureError("a probe reading is exactly zero")
    gain_voltage = -voltage_a / voltage_b
    gain_current = (1.0 - current_b) / current_b
    return (gain_voltage * gain_current - 1.0) / (gain_voltage + gain_current + 2.0)


def phase_margin(frequency, loop_gain):
    """(phase margin in degrees, crossover frequency) of a loop gain that starts above unity."""
    frequency, loop_gain = _vectors(frequency, np.asarray(loop_gain, dtype=complex))
    if np.any(np.diff(frequency) <= 0):
        raise MeasureError("frequency must rise")
    magnitude = np.abs(loop_gain)
    if magnitude[0] <= 1:
        raise MeasureError("the loop gain is below unity at the first frequency")
    below = np.nonzero(magnitude < 1)[0]
    if not len(below):
        raise MeasureError("the loop gain never falls below unity")
    cross = below[0]
    phase = np.degrees(np.unwrap(np.angle(loop_gain)))
    # the loop gain of a negative-feedback loop starts near 0 degrees
    phase -= 360.0 * np.round(phase[0] / 360.0)
    share = np.log(magnitude[cross - 1]) / (np.log(magnitude[cross - 1]) - np.log(magnitude[cross]))
    log_f = np.log10(frequency[cross - 1]) + share * (np.log10(frequency[cross]) - np.log10(frequency[cross - 1]))
    at_cross = phase[cross - 1] + share * (phase[cross] - phase[cross - 1])
    return float(180.0 + at_cross), float(10 ** log_f)


def crossing_level(time, first, second, start, end):
    """Level at which two gate waveforms cross between start and end."""
    time, first, second = _vectors(time, first, second)
    window = (time >= start) & (time <= end)
    difference = (first - second)[window]
    signs = np.nonzero(np.diff(np.sign(difference)) != 0)[0]
    if not len(signs):
        raise MeasureError(f"the two waveforms do not cross between {start:g} s and {end:g} s")
    index = signs[0]
    times, levels = time[window], first[window]
    share = difference[index] / (difference[index] - difference[index + 1])
    return float(levels[index] + share * (levels[index + 1] - levels[index]))


def settled_at(time, signal, tolerance, dwell, final=None):
    """Earliest time from which the signal stays within tolerance of its final value for dwell.

    The final value is the last sample unless given. A brief excursion later, such as a
    load switched on after the signal has settled, does not move the answer."""
    time, signal = _vectors(time, signal)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if tolerance <= 0 or dwell <= 0:
        raise MeasureError("the tolerance and the dwell must be positive")
    target = signal[-1] if final is None else final
    inside = np.abs(signal - target) <= tolerance
    # each run of samples inside the band, from its first sample to the first one outside
    edges = np.diff(np.concatenate(([0], inside.astype(int), [0])))
    starts, ends = np.nonzero(edges == 1)[0], np.nonzero(edges == -1)[0]
    for start, end in zip(starts, ends):
        left = time[end] if end < len(time) else time[-1]
        if left - time[start] >= dwell:
            return float(time[start])
    raise MeasureError("the signal never stays within the tolerance for the dwell")


def largest_before(time, signal, until):
    """Largest magnitude of the signal at or before a time."""
    time, signal = _vectors(time, signal)
    if not time[0] <= until <= time[-1]:
        raise MeasureError(f"{until:g} s lies outside the record")
    return float(np.max(np.abs(signal[time <= until])))


def overshoot_pct(signal, final=None):
    """Peak of the signal above its final value, in percent of the final value, never below 0."""
    (signal,) = _vectors(signal)
    target = signal[-1] if final is None else final
    if target <= 0:
        raise MeasureError("the final value must be positive")
    return float(max(signal.max() - target, 0.0) / target * 100)


def departure(time, signal, trigger, threshold):
    """Largest distance of the signal from its level just before the trigger first moves by more than threshold.

    Returns the distance and the time at which the trigger moved."""
    time, signal, trigger = _vectors(time, signal, trigger)
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise")
    if threshold <= 0:
        raise MeasureError("the threshold must be positive")
    moved = np.nonzero(np.abs(trigger - trigger[0]) > threshold)[0]
    if not len(moved):
        raise MeasureError("the trigger never moves")
    first = moved[0]
    if first == 0:
        raise MeasureError("the trigger moves at the first sample")
    level = signal[first - 1]
    return float(np.max(np.abs(signal[first:] - level))), float(time[first])
