#!/usr/bin/env python3
"""krisetdac model against transistors, and the gain after trim, from one die in one ngspice."""

import os
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from analysis.measure import MeasureError, largest_difference, linearity  # noqa: E402
from analysis.post import held_levels, read_table  # noqa: E402
from benches import gain  # noqa: E402
from benches.gain import SOURCES, phase_conditions, pwl, staircase  # noqa: E402
from benches.session import Session, SpiceError  # noqa: E402
from model import dac  # noqa: E402

PIN_HIGH, PIN_LOW = 0.3, 0.0
LOAD_PROBE = "v(xdut.xcore.load)"

# readings: steps 0 to 18 read source k at the test pin at 0.3 V, step 19 moves the pin to
# 0 V with every source at the dump, steps 20 to 38 read source k again, then the buffer at
# four codes in normal mode. A pin step under a connected source dips its drain, which a
# small source recharges slowly: 0.4 us after it, s16 still read 0.1 % low. The binary
# sources settle slowest at the pin: s18 needs about 1.2 us on the drawn array.
THERMOMETER_HOLD_US, BINARY_HOLD_US, PIN_MOVE_US = 0.6, 1.2, 0.2
SOURCE_HOLDS_US = [THERMOMETER_HOLD_US] * dac.THERMOMETER + [BINARY_HOLD_US] * (SOURCES - dac.THERMOMETER)
SECOND_PASS = SOURCES + 1
BUFFER_CODES = (255, 64, 8, 0)
# the output stage leaves saturation below code 16 and is slow to settle at code 0
BUFFER_HOLDS_US = (3.0, 3.0, 3.0, 5.0)
# A quiet step at index -1 comes first. The index ends past the last source and stays
# there through the sweep, so no test switch is on.
QUIET = -1
READ_HOLDS_US = [0.2] + SOURCE_HOLDS_US + [PIN_MOVE_US] + SOURCE_HOLDS_US + list(BUFFER_HOLDS_US)
READ_END_US = sum(READ_HOLDS_US)

# sweep: codes 255 down to 0, the load node and the buffered output. A binary source's drain
# on the drawn array still moves the load node by 0.1 LSB 0.18 us after its edge, so each
# code is held 0.5 us. The code steps down so that the buffer reaches every code from 16
# up from above, as in linearity and gain. It moves one code at a time because the
# decoder follows the code voltage, and a jump of many codes would toggle every source in
# between within one edge.
SWEEP_CODES = list(range(dac.CODES - 1, -1, -1))
SWEEP_HOLDS_US = [0.5] * dac.CODES
SWEEP_ENABLES = " ".join(f"sweep_en{k}" for k in range(SOURCES))

# The sweep follows the readings in the same transient, which spares an operating point.
# The code sits at 255 through the readings with the decoder unpowered, and the decoder's
# supply rises at their end. The first code is read 30 us later: the drains of the binary
# sources keep a memory of the readings for tens of microseconds at fast (up to 0.01 LSB
# at codes 10 to 20 read 5 us after them, sample 4, 0.001 LSB after 25 us).
SETTLE_US = 30
SWEEP_START_US = READ_END_US + SETTLE_US
STEP_NS = 100


def corner_test(k):
    """Test line k's drive in phase 1: source k at steps k and SECOND_PASS + k of the corner's readings."""
    return (f"(abs(v(corner_index) - {k}) < 0.5 || abs(v(corner_index) - {SECOND_PASS + k}) < 0.5)"
            " ? v(vdd) : 0")


def deck(header, netlist, vdd):
    steps = len(READ_HOLDS_US)
    index = staircase(list(range(QUIET, steps - 1)), READ_HOLDS_US)
    force = staircase([PIN_HIGH] * (1 + SOURCES) + [PIN_LOW] * (1 + SOURCES) + [PIN_HIGH] * len(BUFFER_CODES),
                      READ_HOLDS_US)
    pin_move = [(time, value - gain.TEST_PIN) for time, value in force]
    decoder = [(0.0, 0.0), (READ_END_US, 0.0), (READ_END_US + gain.EDGE_NS / 1e3, vdd)]
    sweep_code = [(0.0, SWEEP_CODES[0])] + [
        (SWEEP_START_US + time, code) for time, code in staircase(SWEEP_CODES, SWEEP_HOLDS_US)]
    quiet = [0.0] * (2 + 2 * SOURCES)
    buffer_enables = [dac.enables(code) for code in BUFFER_CODES]
    read_enables = "\n".join(
        pwl(f"vread_en{k}", f"en{k}", staircase(quiet + [vdd * on[k] for on in buffer_enables], READ_HOLDS_US),
            "sweep_unit", f"sweep_en{k}") for k in range(SOURCES))
    title = "krisetdac model: trim readings at 1.80 V and 27 C, then readings and the sweep at the corner"
    return f"""{gain.preamble(header, netlist, title)}
{gain.reading_sources(also=corner_test, pin_reference="pin_base")}
* readings at the corner (phase 1): one source at a time to the test pin at 0.3 V, then
* again at 0 V, then the buffer. The pin moves from the level where the trim readings
* leave it.
{pwl("vcorner_index", "corner_index", index, "sweep_unit")}
{pwl("vpin_move", "pin_base", pin_move, "sweep_unit")}

* enables: the readings' four codes in series with the sweep's decoder, each at 0 while
* the other drives
{read_enables}
{pwl("vdecoder", "decoder", decoder, "sweep_unit")}
{pwl("vsweep_code", "code", sweep_code, "sweep_unit")}
xcode code {SWEEP_ENABLES} decoder code_sweep
.end
"""


def simulate(spice, folder):
    readings = f"v(corner_index) i(vitest) {LOAD_PROBE} v(vout) v(temperature) v(vdd)"
    sweep = f"v(code) {LOAD_PROBE} v(vout) v(temperature) v(vdd)"
    spice.command(f"save {readings} v(code)")
    spice.command(f"tran 10n {SWEEP_START_US + sum(SWEEP_HOLDS_US):g}u 0 {STEP_NS}n")
    spice.command(f"wrdata {folder}/readings.txt {readings}")
    spice.command(f"wrdata {folder}/sweep.txt {sweep}")


def window(data, first_s, last_s):
    """The rows of a table whose time lies in [first_s, last_s], with a picosecond's allowance."""
    time = data[:, 0]
    return data[(time >= first_s - 1e-12) & (time <= last_s + 1e-12)]


def readings(folder, vdd, temp):
    data = window(read_table(folder / "readings.txt", 12), 0.0, READ_END_US * 1e-6)
    _, levels = held_levels(data, len(READ_HOLDS_US) - 1)
    phase_conditions(levels, vdd, temp, "readings")
    currents = levels[:, 0]
    buffer = levels[SECOND_PASS + SOURCES:, 1:3]
    return currents[:SOURCES], currents[SECOND_PASS:SECOND_PASS + SOURCES], buffer[:, 0], buffer[:, 1]


def sweep(folder, vdd, temp):
    data = window(read_table(folder / "sweep.txt", 10), SWEEP_START_US * 1e-6, np.inf)
    codes, levels = held_levels(data, dac.CODES)
    phase_conditions(levels, vdd, temp, "sweep")
    return codes, levels[:, 0], levels[:, 1]


def parameters(high, low, load_v, out_v):
    unit, errors, conductances = dac.source_terms(high, low, PIN_HIGH, PIN_LOW)
    full_scale = BUFFER_CODES.index(dac.CODES - 1)
    at_full_scale = dac.currents(unit, errors, conductances, load_v[full_scale])
    load_ohms = dac.load_resistance(load_v[full_scale], at_full_scale)
    gain, offset, floor, decay = dac.buffer_terms(load_v, out_v, BUFFER_CODES)
    return dac.Parameters(unit, errors, conductances, load_ohms, gain, offset, floor, decay)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    (folder / "model.sp").write_text(deck(header, netlist, vdd))
    spice = None
    try:
        spice = Session(folder / "model.log")
        spice.command(f"source {folder}/model.sp")
        trimmed = gain.trim_die(spice, folder / "trim_readings.txt")
        gain.enter_sweep(spice, trimmed.code, vdd, temp)
        simulate(spice, folder)
        high, low, load_v, out_v = readings(folder, vdd, temp)
        found = parameters(high, low, load_v, out_v)
        codes, transistors, buffered = sweep(folder, vdd, temp)
        modelled, _ = dac.transfer(found)
        measured, predicted = linearity(codes, transistors), linearity(codes, modelled)
        error = largest_difference(predicted["inl"], measured["inl"])
        error_pct = gain.gain_error(codes, buffered)
    except (MeasureError, SpiceError) as failure:
        sys.exit(f"error: model: {failure}")
    finally:
        if spice:
            spice.close()
    np.savetxt(folder / "inl.txt", np.column_stack([codes, measured["inl"], predicted["inl"]]),
               header="code transistor_inl_lsb model_inl_lsb", fmt="%.6g")
    print(f"inl_error_lsb = {error:.6g}")
    print(f"inl_lsb = {measured['inl_lsb']:.6g}")
    print(f"dnl_lsb = {measured['dnl_lsb']:.6g}")
    print(f"model_inl_lsb = {predicted['inl_lsb']:.6g}")
    print(f"model_dnl_lsb = {predicted['dnl_lsb']:.6g}")
    print(f"unit_na = {found.unit_amps * 1e9:.6g}")
    print(f"load_ohm = {found.load_ohms:.6g}")
    print(f"buffer_gain = {found.buffer_gain:.6g}")
    print(f"buffer_offset_mv = {found.buffer_offset_v * 1e3:.6g}")
    print(f"floor_mv = {found.floor_v * 1e3:.6g}")
    print(f"floor_decay_mv = {found.floor_decay_v * 1e3:.6g}")
    print(f"read_vdd_v = {trimmed.read_vdd:.6g}")
    print(f"read_temp_c = {trimmed.read_temp:.6g}")
    print(f"trim_code = {trimmed.code}")
    print(f"trim_clipped = {int(trimmed.clipped)}")
    print(f"tap_kohm = {trimmed.tap_ohms / 1e3:.6g}")
    print(f"read_unit_na = {trimmed.unit_amps * 1e9:.6g}")
    print(f"gain_error_pct = {error_pct:.6g}")
    for k in range(SOURCES):
        print(f"error_pct_s{k} = {found.errors[k] * 100:.6g}")
    for k in range(SOURCES):
        print(f"conductance_ns_s{k} = {found.conductances[k] * 1e9:.6g}")


if __name__ == "__main__":
    main()
