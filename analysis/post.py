"""Figures of the krisetdac testbenches, computed from the data that each deck writes.

Run as `python3 -m analysis.post BENCH` in the bench's run folder ($SIGNOFF_DIR)."""

import os
import sys
from pathlib import Path

import numpy as np

from model import trim

from . import measure

FULL_SCALE = 0.6
CODES = 256
LSB_OUT = FULL_SCALE / CODES
FIT_FIRST = 16


def read_table(path, columns):
    """Columns of an ngspice wrdata file: (x, y) pairs, one pair per saved vector."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path} was not written")
    try:
        data = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise measure.MeasureError(f"{path} is not a table of numbers: {error}") from None
    if data.shape[1] != columns or data.shape[0] == 0:
        raise measure.MeasureError(f"{path} has {data.shape[1]} columns, not {columns}")
    return data


def held_levels(data, steps, first=0):
    """The last sample of steps first to steps - 1 of a staircase transient: columns time, step, then (time, value) pairs."""
    step = data[:, 1]
    levels = []
    for index in range(first, steps):
        rows = np.nonzero(np.abs(step - index) < 1e-3)[0]
        if not len(rows):
            raise measure.MeasureError(f"the staircase never held step {index}")
        levels.append(data[rows[-1], 3::2])
    return np.arange(first, steps, dtype=float), np.array(levels)


def linearity(folder):
    codes, levels = held_levels(read_table(folder / "linearity.txt", 6), CODES)
    load, vout = levels[:, 0], levels[:, 1]
    static = measure.linearity(codes, load)
    upper = codes >= FIT_FIRST
    slope, intercept = measure.best_fit(codes[upper], vout[upper])
    return {
        "inl_lsb": static["inl_lsb"],
        "dnl_lsb": static["dnl_lsb"],
        "offset_mv": intercept * 1e3,
        "out_fit_mv": measure.fit_deviation(codes[upper], vout[upper]) * 1e3,
        "buffer_fit_mv": measure.fit_deviation(codes[upper], vout[upper] - 2 * load[upper]) * 1e3,
        "out_slope_error_pct": (slope / LSB_OUT - 1) * 100,
        "code16_error_mv": (vout[FIT_FIRST] - 2 * load[FIT_FIRST]) * 1e3,
        "load_full_scale_v": load[-1],
    }


SETTLE_BAND = LSB_OUT / 2
STEP_UP_S, STEP_DOWN_S, SETTLING_END_S = 0.5e-6, 3.5e-6, 6.5e-6
DRAIN_WINDOW_S = 300e-9


def settling(folder):
    sources = len(trim.SOURCE_UNITS)
    data = read_table(folder / "settling.txt", 2 * (2 + sources + 4))
    time, vout = data[:, 0], data[:, 1]
    drains = data[:, 5:5 + 2 * sources:2]
    gates = data[:, 5 + 2 * sources::2]
    figures = {}
    for name, start, end in (("settle_us", STEP_UP_S, STEP_DOWN_S), ("settle_fall_us", STEP_DOWN_S, SETTLING_END_S)):
        window = (time >= start - 100e-9) & (time <= end)
        figures[name] = measure.settling_time(time[window], vout[window], start, SETTLE_BAND) * 1e6
    # a source's drain rises toward the supply when both its switches let go, and
    # dips when both conduct hard; each is taken against the level it settles to
    rises, dips = [], []
    for start in (STEP_UP_S, STEP_DOWN_S):
        window = (time >= start) & (time <= start + DRAIN_WINDOW_S)
        if window.sum() < 10:
            raise measure.MeasureError("too few samples after a code step")
        moved = drains[window] - drains[window][-1]
        rises.append(max(moved.max(), 0.0))
        dips.append(max(-moved.min(), 0.0))
    figures["drain_rise_mv"] = max(rises) * 1e3
    figures["drain_dip_mv"] = max(dips) * 1e3
    figures["drain_excursion_mv"] = max(figures["drain_rise_mv"], figures["drain_dip_mv"])
    # gate crossings of s1 (16 units) and s18 (one unit)
    figures["crossing_v"] = max(measure.crossing_level(time, gates[:, pair], gates[:, pair + 1], start, start + DRAIN_WINDOW_S)
                                for pair in (0, 2) for start in (STEP_UP_S, STEP_DOWN_S))
    figures["vout_high_v"] = vout[(time < STEP_DOWN_S)][-1]
    figures |= step_excursions(time, vout)
    return figures


def step_excursions(time, vout):
    """How far the output passes its settled level, upward after the rising step and downward after the falling one."""
    time, vout = measure._vectors(time, vout)
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    high = (time >= STEP_UP_S) & (time < STEP_DOWN_S)
    low = time >= STEP_DOWN_S
    if time[0] > STEP_UP_S or high.sum() < 2 or low.sum() < 2:
        raise measure.MeasureError("the record does not hold both code steps")
    overshoot = vout[high].max() - vout[high][-1]
    undershoot = vout[low][-1] - vout[low].min()
    return {"overshoot_mv": overshoot * 1e3, "undershoot_mv": undershoot * 1e3}


def loop_response(voltage_file, current_file):
    """(frequency, complex loop gain) of a double-injection probe's two AC runs."""
    voltages = read_table(voltage_file, 6)
    currents = read_table(current_file, 3)
    if not np.array_equal(voltages[:, 0], currents[:, 0]):
        raise measure.MeasureError("the two injections ran at different frequencies")
    frequency = voltages[:, 0]
    returned = voltages[:, 1] + 1j * voltages[:, 2]
    forward = voltages[:, 4] + 1j * voltages[:, 5]
    # ngspice counts the probe's current from its + node (the forward side) through the source
    into_forward = -(currents[:, 1] + 1j * currents[:, 2])
    return frequency, measure.double_injection(returned, forward, into_forward)


def _loop(voltage_file, current_file):
    frequency, gain = loop_response(voltage_file, current_file)
    margin, crossover = measure.phase_margin(frequency, gain)
    return margin, crossover, 20 * np.log10(abs(gain[0]))


def buffer_loop(folder):
    figures = {}
    for code in (16, 255):
        margin, crossover, dc_gain = _loop(folder / f"buffer_v{code}.txt", folder / f"buffer_i{code}.txt")
        figures |= {f"pm{code}_deg": margin, f"crossover{code}_mhz": crossover / 1e6, f"loop_gain{code}_db": dc_gain}
    figures["pm_deg"] = min(figures["pm16_deg"], figures["pm255_deg"])
    return figures


def bias_loop(folder):
    margin, crossover, dc_gain = _loop(folder / "bias_v.txt", folder / "bias_i.txt")
    return {"pm_deg": margin, "crossover_mhz": crossover / 1e6, "loop_gain_db": dc_gain}


STARTUP_BAND = 0.01
RAMPS_S = {"fast": 1e-6, "slow": 1e-3}
# the ladder counts as settled once it has held its 1 % band this long, so that the small
# kick it takes when the sources are released to the load is not read as unsettled
LADDER_DWELL_S = 2e-6
# the code that the power-up, wake-up and brown-out benches hold, and how far from it an
# output may end before it counts as not come up (the untrimmed gain spreads about 3 %)
HELD_CODE = 128
CODE_TOLERANCE = 0.05


def code_error_pct(vout, vref, what):
    """Settled output against vref * 128 / 256, in percent; an output further off than the tolerance has not come up."""
    target = vref * HELD_CODE / CODES
    if target <= 0:
        raise measure.MeasureError(f"the reference is {vref:g} V {what}")
    error = (vout / target - 1) * 100
    if not abs(error) <= CODE_TOLERANCE * 100:
        raise measure.MeasureError(f"the output ends at {vout * 1e3:.2f} mV {what}, not near its code ({target * 1e3:.2f} mV)")
    return error


def ladder_settled_at(time, ladder, since):
    """When the ladder has held its 1 % band for the dwell, counting from since."""
    window = time >= since
    if window.sum() < 2 or ladder[-1] <= 0:
        raise measure.MeasureError("the reference never came up")
    return measure.settled_at(time[window], ladder[window], STARTUP_BAND * ladder[-1], LADDER_DWELL_S)


def startup(folder):
    figures = {}
    for name, ramp in RAMPS_S.items():
        data = read_table(folder / f"startup_{name}.txt", 10)
        time, ladder, vout, ready, vref = data[:, 0], data[:, 1], data[:, 5], data[:, 7], data[:, 9]
        final = ladder[-1]
        if final <= 0:
            raise measure.MeasureError(f"the reference never came up after the {name} ramp")
        figures[f"{name}_us"] = measure.settling_time(time, ladder, ramp, STARTUP_BAND * final) * 1e6
        figures[f"{name}_vbp_v"] = data[-1, 3]
        settled = measure.settled_at(time, ladder, STARTUP_BAND * final, LADDER_DWELL_S)
        figures[f"{name}_settled_us"] = settled * 1e6
        figures[f"{name}_early_mv"] = measure.largest_before(time, vout, settled) * 1e3
        # to 0.0001 %, so that a flat top reads 0 and not a few times 1e-9
        figures[f"{name}_peak_pct"] = round(measure.overshoot_pct(vout), 4)
        if ready[-1] <= 0 or not np.any(ready < ready[-1] / 2):
            raise measure.MeasureError(f"ready never rose after the {name} ramp")
        figures[f"{name}_ready_us"] = time[np.nonzero(ready < ready[-1] / 2)[0][-1] + 1] * 1e6
        figures[f"{name}_code_error_pct"] = code_error_pct(vout[-1], vref[-1], f"after the {name} ramp")
    figures["time_us"] = max(figures["fast_us"], figures["slow_us"])
    figures["vout_early_mv"] = max(figures["fast_early_mv"], figures["slow_early_mv"])
    figures["vout_peak_pct"] = max(figures["fast_peak_pct"], figures["slow_peak_pct"])
    return figures


def edges(time, signal, level):
    """Times at which a signal crosses level upward and downward, interpolated."""
    above = signal > level
    turns = np.nonzero(np.diff(above.astype(int)))[0]
    rising, falling = [], []
    for index in turns:
        share = (level - signal[index]) / (signal[index + 1] - signal[index])
        when = time[index] + share * (time[index + 1] - time[index])
        (rising if above[index + 1] else falling).append(float(when))
    return rising, falling


def wakeup(folder):
    data = read_table(folder / "wakeup.txt", 10)
    time, ladder, vout, enable, ready, vref = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    rising, falling = edges(time, enable, enable.max() / 2)
    if not rising or enable[0] > enable.max() / 2:
        raise measure.MeasureError("enable never rose from low")
    wake = rising[0]
    pulses = [(fall, next((rise for rise in rising if rise > fall), None)) for fall in falling if fall > wake]
    if not pulses or any(rise is None for _, rise in pulses):
        raise measure.MeasureError("the record holds no whole low pulse on enable after the wake-up")

    # the wake-up, up to the first pulse
    first = time < pulses[0][0]
    final = vout[first][-1]
    figures = {"time_us": measure.settling_time(time[first], vout[first], wake, SETTLE_BAND, final) * 1e6,
               "code_error_pct": code_error_pct(final, vref[first][-1], "after enable rose")}
    settled = ladder_settled_at(time[first], ladder[first], wake)
    figures["ladder_us"] = (settled - wake) * 1e6
    figures["vout_early_mv"] = measure.largest_before(time, vout, settled) * 1e3
    up = np.nonzero(first & (time > wake) & (ready > ready[first].max() / 2))[0]
    if not len(up):
        raise measure.MeasureError("ready never rose after enable")
    figures["ready_us"] = (time[up[0]] - wake) * 1e6

    # Each low pulse must either leave the output where it was or take it all the way down
    # and start again. One that moves it part way has left the hold half re-armed.
    late = time >= wake
    figures["vout_peak_pct"] = round(measure.overshoot_pct(vout[late], final), 4)
    half = 0
    ends = [fall for fall, _ in pulses[1:]] + [np.inf]
    for number, ((fall, rise), end) in enumerate(zip(pulses, ends), 1):
        after = (time >= fall) & (time < end)
        figures[f"pulse{number}_us"] = (rise - fall) * 1e6
        figures[f"pulse{number}_recovered_us"] = measure.settling_time(time[after], vout[after], rise, SETTLE_BAND, final) * 1e6
        until = after & (time <= rise + figures[f"pulse{number}_recovered_us"] * 1e-6)
        lowest = vout[until].min()
        figures[f"pulse{number}_dip_mv"] = (final - lowest) * 1e3
        if final - lowest > SETTLE_BAND and lowest > LSB_OUT:
            half += 1
    figures["half_rearmed"] = float(half)
    return figures


BROWNOUT_MARGIN_V = 0.01
# the clamp counts as having taken the output down once it is within a tenth of an LSB of 0 V
CLAMPED_V = LSB_OUT / 10


def brownout(folder):
    data = read_table(folder / "brownout.txt", 10)
    time, supply, ladder, vout, ready, vref = data[:, 0], data[:, 1], data[:, 3], data[:, 5], data[:, 7], data[:, 9]
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    top = supply[0]
    low = np.nonzero(supply < top - BROWNOUT_MARGIN_V)[0]
    if not len(low) or low[-1] == len(time) - 1:
        raise measure.MeasureError("the supply never dipped and came back")
    dip, back = time[low[0]], time[low[-1] + 1]
    figures = {"bottom_v": float(supply.min())}

    # re-arm: ready falls while the supply is still on its way down
    gone = np.nonzero((time >= dip) & (ready < supply / 2))[0]
    if not len(gone) or time[gone[0]] > back:
        raise measure.MeasureError("the hold never re-armed during the dip")
    rearm = time[gone[0]]
    figures["rearm_us"] = (rearm - dip) * 1e6
    figures["rearm_v"] = float(np.interp(rearm, time, supply))
    clamped = np.nonzero((time >= rearm) & (time <= back) & (np.abs(vout) <= CLAMPED_V))[0]
    if not len(clamped):
        raise measure.MeasureError("the output was never taken down during the dip")
    held = time[clamped[0]]
    figures["clamp_ns"] = (held - rearm) * 1e9

    # from the clamp until the ladder has settled after the supply returns
    settled = ladder_settled_at(time, ladder, back)
    figures["ladder_us"] = (settled - back) * 1e6
    window = (time >= held) & (time <= settled)
    figures["vout_early_mv"] = float(np.max(np.abs(vout[window]))) * 1e3
    up = np.nonzero((time > back) & (ready > supply / 2))[0]
    if not len(up):
        raise measure.MeasureError("ready never rose after the supply returned")
    figures["ready_us"] = (time[up[0]] - back) * 1e6
    final = vout[-1]
    figures["code_error_pct"] = code_error_pct(final, vref[-1], "after the brown-out")
    figures["time_us"] = measure.settling_time(time, vout, back, SETTLE_BAND) * 1e6
    figures["vout_peak_pct"] = round(measure.overshoot_pct(vout, final), 4)
    return figures


def testmode(folder):
    sources = len(trim.SOURCE_UNITS)
    steps, levels = held_levels(read_table(folder / "testmode.txt", 2 * (sources + 2)), 2 * sources)
    # step k reads source k at the test pin; step sources + k reads it in its own load switch
    at_pin = np.abs(levels[:sources, 0])
    in_load = np.abs(np.array([levels[sources + k, 1 + k] for k in range(sources)]))
    if np.any(in_load <= 0):
        raise measure.MeasureError("a source carries no current in its load switch")
    errors = np.abs(at_pin - in_load) / in_load * 100
    return {"error_pct": float(errors.max()), "worst_source": float(np.argmax(errors)),
            "unit_na": trim.unit_current(at_pin) * 1e9}


HOLD_LEAST_S = 1e-6


def whole(folder):
    data = read_table(folder / "whole.txt", 18)
    time, vout = data[:, 0], data[:, 1]
    swing = data[:, 3::2].max()
    if swing <= 0:
        raise measure.MeasureError("the code bus never rose")
    codes = (data[:, 3::2] > swing / 2) @ (1 << np.arange(7, -1, -1))
    # each level is read just before the code bus moves on; the first hold runs the reset
    edges = [0, *(np.nonzero(np.diff(codes))[0] + 1), len(time)]
    held, levels = [], []
    for start, end in zip(edges[1:-1], edges[2:]):
        if time[end - 1] - time[start] < HOLD_LEAST_S:
            continue
        held.append(codes[start])
        levels.append(vout[time <= time[end - 1] - 20e-9][-1])
    if len(held) < 2:
        raise measure.MeasureError("the code sequence did not run")
    held, levels = np.array(held, float), np.array(levels)
    return {"error_lsb": measure.sequence_error(held, levels, LSB_OUT),
            "step_error_lsb": measure.step_error(held, levels, LSB_OUT), "codes_held": float(len(held))}


def trim_response(folder):
    """Trim codes, full-scale current relative to code 16, and each code's error from its 0.5 % step in percent."""
    codes, levels = held_levels(read_table(folder / "trim_steps.txt", 4), trim.CODES)
    relative = levels[:, 0] / levels[trim.NOMINAL_CODE, 0]
    return codes, relative, (relative - trim.scale(codes)) * 100


def trim_steps(folder):
    codes, relative, error = trim_response(folder)
    steps = np.diff(relative) * 100
    return {"step_error_pct": float(np.max(np.abs(error))), "range_low_pct": (relative[0] - 1) * 100,
            "range_high_pct": (relative[-1] - 1) * 100, "smallest_step_pct": float(steps.min()),
            "largest_step_pct": float(steps.max())}


SUPPLY_STEP_V = 0.02
SUPPLY_DIP_V = 0.05


def supply_response(folder, name, step_v):
    """Output and ladder top through a supply step of step_v and back: shifts from their first levels and the recovery."""
    data = read_table(folder / f"{name}.txt", 6)
    time, vout, supply, ladder = data[:, 0], data[:, 1], data[:, 3], data[:, 5]
    step = supply[np.argmax(np.abs(supply - supply[0]))] - supply[0]
    if abs(abs(step) - step_v) > step_v / 10:
        raise measure.MeasureError(f"the supply stepped by {step * 1e3:.3g} mV, not {step_v * 1e3:g} mV")
    threshold = step_v / 10
    shift, start = measure.departure(time, vout, supply, threshold)
    ladder_shift, _ = measure.departure(time, ladder, supply, threshold)
    away = np.abs(supply - supply[0]) > threshold
    back = np.nonzero(away)[0][-1] + 1
    if back == len(time):
        raise measure.MeasureError("the supply did not come back before the end of the record")
    level = vout[time < start][-1]
    return {"vout_shift_mv": shift * 1e3, "ladder_shift_mv": ladder_shift * 1e3, "supply_step_mv": step * 1e3,
            "recovery_us": measure.settling_time(time, vout, time[back], LSB_OUT / 2, final=level) * 1e6,
            # to 0.1 uV, so that a full recovery reads 0
            "vout_end_mv": round(abs(vout[-1] - level) * 1e3, 4)}


def supply_step(folder):
    return supply_response(folder, "supply_step", SUPPLY_STEP_V)


def supply_dip(folder):
    return supply_response(folder, "supply_dip", SUPPLY_DIP_V)


# DVS ramp at ramp = 1: one code every clock edge at 20 MHz
CLOCK_HZ = 20e6
RAMP_SETTING = 1
RAMP_SLOPE = LSB_OUT * CLOCK_HZ / 2 ** (RAMP_SETTING - 1)
# Enables that switch within this time of each other make one step, so that the
# major carry, where five of them move on one edge, is not read as several.
STEP_MERGE_S = 10e-9
# steps further apart than this belong to different ramps
RAMP_GAP_S = 1e-6
RAMP_FIT_SHARE = 0.8
RAMP_FIT_GRID_S = 5e-9
RAMP_LEAST_CODES = 32
MIDDLE_CODE = 128


def applied_codes(enables, high):
    """Code on the load at each sample, from the 19 enables (columns s0 to s18) against the logic high level."""
    enables = np.asarray(enables, dtype=float)
    if enables.ndim != 2 or enables.shape[1] != len(trim.SOURCE_UNITS):
        raise measure.MeasureError(f"expected {len(trim.SOURCE_UNITS)} enable columns, got {enables.shape}")
    if not np.all(np.isfinite(enables)):
        raise measure.MeasureError("an enable holds NaN or infinite values")
    return (enables > high / 2).astype(int) @ np.asarray(trim.SOURCE_UNITS)


def code_steps(time, codes):
    """(time, code after) of each change of the applied code, enables that switch together taken as one."""
    time, codes = measure._vectors(time, codes)
    changes = np.nonzero(np.diff(codes))[0] + 1
    steps = []
    for index in changes:
        if steps and time[index] - steps[-1][0] <= STEP_MERGE_S:
            steps[-1] = (steps[-1][0], codes[index])
        else:
            steps.append((time[index], codes[index]))
    return steps


def find_ramps(steps, start_code=0):
    """Ramps as (first step time, last step time, code before, code after): runs of one-code steps
    in one direction, each within RAMP_GAP_S of the last. A jump of more than one code ends a ramp."""
    ramps = []
    before = start_code
    for when, code in steps:
        direction = code - before
        last = ramps[-1] if ramps else None
        if abs(direction) != 1:
            pass
        elif last and last[3] == before and when - last[1] <= RAMP_GAP_S and np.sign(last[3] - last[2]) == direction:
            ramps[-1] = (last[0], when, last[2], code)
        else:
            ramps.append((when, when, before, code))
        before = code
    return ramps


def ramp_slope(time, vout, first, last):
    """Least-squares slope of vout over the middle 80 % of the span from first to last, on a uniform grid."""
    span = last - first
    if span <= 0:
        raise measure.MeasureError("the ramp has no length")
    margin = span * (1 - RAMP_FIT_SHARE) / 2
    grid = np.arange(first + margin, last - margin, RAMP_FIT_GRID_S)
    if len(grid) < 10 or grid[0] < time[0] or grid[-1] > time[-1]:
        raise measure.MeasureError("the record does not cover the ramp")
    slope, _ = measure.best_fit(grid, np.interp(grid, time, vout))
    return slope


def against_direction(vout, rising):
    """Largest move of vout back from the furthest level it has reached in its direction."""
    if rising:
        return float(np.max(np.maximum.accumulate(vout) - vout))
    return float(np.max(vout - np.minimum.accumulate(vout)))


def ramp_figures(time, vout, ramping, codes, high):
    """Slope error, backstep, overrun and ramping's timing of the ramps across code 128, one each way."""
    time, vout, ramping, codes = measure._vectors(time, vout, ramping, codes)
    if np.any(np.diff(time) <= 0):
        raise measure.MeasureError("time must rise")
    if codes[0] != 0:
        raise measure.MeasureError("the record does not start at code 0")
    ramps = find_ramps(code_steps(time, codes))
    rises, falls = edges(time, ramping, high / 2)
    figures = {}
    chosen = {}
    for number, (first, last, start_code, end_code) in enumerate(ramps):
        rising = end_code > start_code
        crosses = min(start_code, end_code) < MIDDLE_CODE <= max(start_code, end_code)
        if not crosses or abs(end_code - start_code) < RAMP_LEAST_CODES:
            continue
        name = "up" if rising else "down"
        if name in chosen:
            raise measure.MeasureError(f"more than one ramp {name} across code {MIDDLE_CODE}")
        end = ramps[number + 1][0] if number + 1 < len(ramps) else time[-1]
        segment = (time >= first) & (time < end)
        if time[segment][-1] - last < RAMP_GAP_S:
            raise measure.MeasureError(f"the ramp {name} has no hold after it")
        slope = ramp_slope(time, vout, first, last)
        target = vout[segment][-1]
        figures[f"slope_{name}_mv_us"] = slope * 1e-3
        figures[f"slope_error_{name}_pct"] = (slope / (RAMP_SLOPE if rising else -RAMP_SLOPE) - 1) * 100
        figures[f"backstep_{name}_mv"] = against_direction(vout[segment], rising) * 1e3
        past = vout[segment].max() - target if rising else target - vout[segment].min()
        figures[f"overrun_{name}_mv"] = past * 1e3
        figures[f"codes_{name}"] = float(abs(end_code - start_code))
        # ramping rises with the first step and falls with the last, both from flip-flops of one edge
        rose = [when for when in rises if first - RAMP_GAP_S <= when <= last]
        fell = [when for when in falls if first <= when <= end]
        if not rose:
            raise measure.MeasureError(f"ramping never rose for the ramp {name}")
        if not fell:
            raise measure.MeasureError(f"ramping never fell after the ramp {name}")
        if fell[0] < last - STEP_MERGE_S:
            raise measure.MeasureError(f"ramping fell {(last - fell[0]) * 1e9:.0f} ns before the last step of the ramp {name}")
        figures[f"ramping_rise_{name}_ns"] = (rose[-1] - first) * 1e9
        figures[f"ramping_fall_{name}_ns"] = (fell[0] - last) * 1e9
        chosen[name] = True
    if set(chosen) != {"up", "down"}:
        raise measure.MeasureError(f"expected one ramp each way across code {MIDDLE_CODE} of at least "
                                   f"{RAMP_LEAST_CODES} codes, found {sorted(chosen) or 'none'}")
    worst = max(("up", "down"), key=lambda name: abs(figures[f"slope_error_{name}_pct"]))
    figures["slope_error_pct"] = figures[f"slope_error_{worst}_pct"]
    figures["backstep_mv"] = max(figures["backstep_up_mv"], figures["backstep_down_mv"])
    figures["overrun_mv"] = max(figures["overrun_up_mv"], figures["overrun_down_mv"])
    figures["ramping_fall_ns"] = max(figures["ramping_fall_up_ns"], figures["ramping_fall_down_ns"], key=abs)
    return figures


def ramp(folder):
    sources = len(trim.SOURCE_UNITS)
    data = read_table(folder / "ramp.txt", 2 * (2 + sources))
    time, vout, ramping = data[:, 0], data[:, 1], data[:, 3]
    enables = data[:, 5::2]
    high = enables.max()
    if high <= 0:
        raise measure.MeasureError("no enable ever rose")
    return ramp_figures(time, vout, ramping, applied_codes(enables, high), high)


BENCHES = {"trim_steps": trim_steps, "supply_step": supply_step, "supply_dip": supply_dip, "linearity": linearity,
           "settling": settling, "buffer_loop": buffer_loop, "bias_loop": bias_loop, "startup": startup, "wakeup": wakeup,
           "brownout": brownout, "testmode": testmode, "whole": whole, "ramp": ramp}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        sys.exit(f"usage: python3 -m analysis.post {{{','.join(BENCHES)}}}")
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    try:
        figures = BENCHES[argv[1]](folder)
    except measure.MeasureError as error:
        sys.exit(f"error: {argv[1]}: {error}")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    main(sys.argv)
