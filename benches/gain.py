#!/usr/bin/env python3
"""krisetdac gain after trim: test-mode readings at 1.80 V and 27 C, trim code, then codes 255 to 16 at the corner."""

import os
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.session import Session, SpiceError  # noqa: E402
from model import trim  # noqa: E402
from analysis.measure import MeasureError, best_fit  # noqa: E402
from analysis.post import FIT_FIRST, LSB_OUT, held_levels, read_table  # noqa: E402

READ_VDD, READ_TEMP = 1.80, 27
TEST_PIN = 0.3
READ_CODE = trim.NOMINAL_CODE
# nominal on-resistance of the ladder's bottom test switch at 1.80 V and 27 C
BOTTOM_SWITCH_OHMS = 16.8
SOURCES = len(trim.SOURCE_UNITS)
ENABLES = " ".join(f"en{k}" for k in range(SOURCES))
TESTS = " ".join(f"tst{k}" for k in range(SOURCES))
TRIMS = "trim0 trim1 trim2 trim3 trim4"

# readings: steps 0 to 18 read source k at the test pin, step 19 is the reference step with
# the pin at 0.3 V and step 20 with it at 0 V. A source settles to 1e-5 in 0.4 us, the
# reference loop to 2e-5 in 5 us after the ladder's bottom moves (tt).
SOURCE_HOLD_US = 0.6
REFERENCE_HOLD_US = 5.0
READ_HOLDS_US = [SOURCE_HOLD_US] * SOURCES + [REFERENCE_HOLD_US] * 2
READ_STEP_NS = 100

# sweep: codes 255 down to 16, so that code 16 is reached from above, as in linearity.
# Each code change costs some 120 Newton iterations whatever the hold. A hold of 0.3 us
# read the slope 0.03 to 0.05 % below one of 0.5 us (tt, sample 1, and fast, sample 4).
SWEEP_HOLD_US = 0.3
SWEEP_STEP_NS = 100
SWEEP_CODES = range(255, FIT_FIRST - 1, -1)
EDGE_NS = 20

# a time scale that freezes a stimulus and keeps its breakpoints out of the other analysis
FROZEN = 1.0

DUT = f"""
.include {ROOT}/circuits/krisetdac.spice
.include {ROOT}/benches/stimulus.spice
vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref_pin 0 {{vref}}
rref vref_pin vref 100
renable enable vdd 1k
xdut vdd vss vref vout itest {TRIMS}
+ {ENABLES}
+ {TESTS}
+ tref enable krisetdac
cload vout 0 20p
xtrim {TRIMS} trim_code code={{trim}}
btemperature temperature 0 v = temper
"""


def pwl(name, node, points, scale, reference="0"):
    """A PWL source of (time, value) points with its times in units of the parameter scale."""
    text = " ".join(f"{{{time:.6g}*{scale}}} {value:g}" for time, value in points)
    return f"{name} {node} {reference} pwl {text}"


def staircase(values, holds):
    """(time, value) points that hold each value for its hold and move to the next over one edge."""
    points, start = [(0.0, values[0])], 0.0
    for previous, value, hold in zip(values, values[1:], holds):
        start += hold
        points += [(start, previous), (start + EDGE_NS / 1e3, value)]
    return points


def preamble(header, netlist, title):
    """The deck up to its stimulus: the readings' supply and temperature, the phase and trim parameters, the DUT."""
    return f"""* {title}
.include {header}
.temp {READ_TEMP}
.param vdd={READ_VDD}
.include {netlist}
.param phase=0 trim={READ_CODE} read_unit=1u sweep_unit={FROZEN}
{DUT}
* Every figure is read after the switching has settled, so the truncation error of the
* switching itself is allowed about six times the default, as in linearity.
.options trtol=40
"""


def reading_sources(also=None, pin_reference="0"):
    """The readings' index, test lines and test pin, frozen in phase 1.

    also(k) is an expression added to test line k's drive, and the pin source sits on
    pin_reference, for a bench that reads the test pin again in phase 1."""
    steps = len(READ_HOLDS_US)
    index = staircase(list(range(steps)), READ_HOLDS_US)
    # A PWL source and not a B source on the index: with a B source there, behind a 0 V
    # source, and the ready detector in the circuit, the sweep's time step stayed near
    # 5 ps from the first code step on (0.3 us of sweep in 90 s at tt, against 1.5 us in
    # 21 s with the PWL source).
    force = staircase([TEST_PIN] * (steps - 1) + [0.0], READ_HOLDS_US)
    selected = [f"abs(v(index) - {k}) < 0.5 ? v(reading) : 0" for k in range(SOURCES)]
    if also:
        selected = [f"({expression}) + ({also(k)})" for k, expression in enumerate(selected)]
    tests = "\n".join(f"btest{k} test_drive{k} 0 v = {expression}\n"
                      f"rtest{k} test_drive{k} tst{k} 1k" for k, expression in enumerate(selected))
    return f"""* analysis in hand, phase 0 or 1
* A parameter in a B source's expression is pasted in as text under the kit's compatibility
* mode, so the B sources read the phase as these node voltages.
vreading reading 0 {{vdd * (1 - phase)}}
vsweeping sweeping 0 {{vdd * phase}}

* readings (phase 0): one source at a time to the test pin, then the reference step
{pwl("vindex", "index", index, "read_unit")}
{tests}
btref tref_drive 0 v = v(index) > {SOURCES - 0.5} ? v(vdd) : 0
rtref tref_drive tref 1k
* the test pin at 0.3 V, then 0 V for the last reference step
{pwl("vitest", "itest", force, "read_unit", pin_reference)}
"""


def deck(header, netlist):
    codes = list(SWEEP_CODES)
    code = staircase(codes, [SWEEP_HOLD_US] * len(codes))
    return f"""{preamble(header, netlist, "krisetdac gain: test-mode readings, trim code and sweep in one ngspice")}
{reading_sources()}
* sweep (phase 1): every source steered by the code, the test pin held at 0.3 V
{pwl("vcode", "code", code, "sweep_unit")}
xcode code {ENABLES} sweeping code_sweep
.end
"""


def phase_conditions(levels, vdd, temp, name):
    """The supply and temperature that the analysis really ran at, checked against those asked for."""
    found_temp, found_vdd = float(np.mean(levels[:, -2])), float(np.mean(levels[:, -1]))
    if abs(found_temp - temp) > 1e-3 or abs(found_vdd - vdd) > 1e-6:
        raise MeasureError(f"the {name} ran at {found_vdd:g} V and {found_temp:g} C, not {vdd:g} V and {temp:g} C")
    return found_vdd, found_temp


def readings(spice, path):
    spice.command("save v(index) i(vitest) v(temperature) v(vdd)")
    spice.command(f"tran 20n {sum(READ_HOLDS_US):g}u 0 {READ_STEP_NS}n")
    spice.command(f"wrdata {path} v(index) i(vitest) v(temperature) v(vdd)")
    _, levels = held_levels(read_table(path, 8), len(READ_HOLDS_US))
    conditions = phase_conditions(levels, READ_VDD, READ_TEMP, "readings")
    currents = levels[:, 0]
    return currents[:SOURCES], currents[SOURCES], currents[SOURCES + 1], conditions


@dataclass
class Trim:
    code: int
    clipped: bool
    tap_ohms: float
    unit_amps: float
    read_vdd: float
    read_temp: float


def trim_die(spice, path):
    """The readings at 1.80 V and 27 C, written to path, and the trim code that they give."""
    sources, reference_high, reference_low, (vdd, temp) = readings(spice, path)
    tap = trim.tap_resistance(reference_low, reference_high, TEST_PIN, BOTTOM_SWITCH_OHMS)
    unit = trim.unit_current(sources)
    code, clipped = trim.trim_code(tap, unit, READ_CODE, LSB_OUT)
    return Trim(code, clipped, tap, unit, vdd, temp)


def enter_sweep(spice, code, vdd, temp):
    """Phase 1 on the same die: the trim code, the corner's supply and temperature, phase 1's time scale."""
    for name, value in (("phase", 1), ("trim", code), ("vdd", vdd), ("read_unit", FROZEN), ("sweep_unit", "1u")):
        spice.command(f"alterparam {name}={value}")
    spice.command("reset")
    # reset reloads the deck's .temp, so the corner's temperature is set after it
    spice.command(f"option temp={temp}")


def gain_error(codes, vout):
    """Best-fit slope error of the buffered output over codes 16 to 255, in percent of 0.6 V / 256."""
    codes, vout = np.asarray(codes, dtype=float), np.asarray(vout, dtype=float)
    upper = codes >= FIT_FIRST
    if not np.array_equal(codes[upper], np.arange(FIT_FIRST, 256)):
        raise MeasureError(f"the gain needs every code from {FIT_FIRST} to 255")
    return (best_fit(codes[upper], vout[upper])[0] / LSB_OUT - 1) * 100


def sweep(spice, folder, code, vdd, temp):
    enter_sweep(spice, code, vdd, temp)
    spice.command("save v(code) v(vout) v(temperature) v(vdd)")
    spice.command(f"tran 10n {len(SWEEP_CODES) * SWEEP_HOLD_US:g}u 0 {SWEEP_STEP_NS}n")
    spice.command(f"wrdata {folder}/sweep.txt v(code) v(vout) v(temperature) v(vdd)")
    codes, levels = held_levels(read_table(folder / "sweep.txt", 8), 256, first=FIT_FIRST)
    conditions = phase_conditions(levels, vdd, temp, "sweep")
    return gain_error(codes, levels[:, 0]), conditions


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, temp = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"])
    (folder / "gain.sp").write_text(deck(header, netlist))
    spice = None
    try:
        spice = Session(folder / "gain.log")
        spice.command(f"source {folder}/gain.sp")
        found = trim_die(spice, folder / "readings.txt")
        error_pct, swept_at = sweep(spice, folder, found.code, vdd, temp)
    except (MeasureError, SpiceError) as error:
        sys.exit(f"error: gain: {error}")
    finally:
        if spice:
            spice.close()
    print(f"read_vdd_v = {found.read_vdd:.6g}")
    print(f"read_temp_c = {found.read_temp:.6g}")
    print(f"sweep_vdd_v = {swept_at[0]:.6g}")
    print(f"sweep_temp_c = {swept_at[1]:.6g}")
    print(f"trim_code = {found.code}")
    print(f"trim_clipped = {int(found.clipped)}")
    print(f"tap_kohm = {found.tap_ohms / 1e3:.6g}")
    print(f"unit_na = {found.unit_amps * 1e9:.6g}")
    print(f"gain_error_pct = {error_pct:.6g}")

if __name__ == "__main__":
    main()
