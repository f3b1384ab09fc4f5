#!/usr/bin/env python3
"""krisetdac test sequence: the tester steps the transistor-level DAC through its logic's RTL and reads every step."""

import os
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from benches.gain import BOTTOM_SWITCH_OHMS, READ_CODE, TEST_PIN  # noqa: E402
from benches.session import errors  # noqa: E402
from model import trim  # noqa: E402
from analysis.measure import MeasureError  # noqa: E402
from analysis.post import LSB_OUT, read_table  # noqa: E402

LOGIC = ROOT / "build" / "logic" / "krisetdac_logic.vvp"
SOURCES = len(trim.SOURCE_UNITS)
REFERENCE_STEP = SOURCES
REFERENCE_UNITS = trim.REFERENCE_UNITS
TOLERANCE = 0.05
TIMEOUT_S = 1500

# tester timing, in ns
# Step n begins at the nth rising edge of test_step (step 0 at test_en's), and the pin is read
# just before the next edge. Holds are whole clock periods and every edge has its own phase in
# the 50 ns period. The index moves 150 to 200 ns after an edge, which leaves s15 to s18 at
# least 1.4 us at the pin, against the 1.2 us that s18 needs. A width of None keeps the pulse
# high until the shortest low time before the next edge.
RESET_NS = 211.7
ENABLE_GRID_NS = 450
SHORTEST_NS = 100
EDGE_NS = 2
READ_BEFORE_NS = 10
STEPS = [
    # hold, phase, width
    (1500, 3.1, None),
    (1300, 47.9, 100),
    (1300, 24.6, None),
    (1300, 0.7, 100),
    (1300, 36.2, 350),
    (1300, 12.4, 100),
    (1300, 49.4, None),
    (1300, 18.8, 700),
    (1300, 30.5, 100),
    (1300, 6.3, 1000),
    (1300, 42.7, 100),
    (1300, 27.1, None),
    (1300, 1.6, 100),
    (1300, 44.0, 500),
    (1300, 15.2, 150),
    (1700, 33.9, 100),
    (1700, 9.8, None),
    (1700, 21.3, 100),
    (1700, 38.6, 900),
    # the reference step, first with the pin at 0.3 V, then at 0 V, then one step beyond
    (5600, 4.4, 4000),
    (5600, 48.3, 2500),
    (600, 26.0, 100),
]
# the pin goes to 0 V with the first step after the reference step
PIN_LOW_FROM = REFERENCE_STEP + 1

STATES = [f"en{k}" for k in range(SOURCES)] + [f"tst{k}" for k in range(SOURCES)] + ["tref"]


def timing(steps=STEPS):
    """Rising edges (step 0's is test_en's), pulse widths, read times and the end of the run, in ns."""
    rises, start = [], ENABLE_GRID_NS
    for hold, phase, _ in steps:
        rises.append(start + phase)
        start += hold
    end = rises[-1] + steps[-1][0]
    widths = [rises[n + 1] - rises[n] - SHORTEST_NS if width is None else width
              for n, (_, _, width) in enumerate(steps) if n > 0]
    reads = [later - READ_BEFORE_NS for later in rises[1:]] + [end - READ_BEFORE_NS]
    return rises, widths, reads, end


def expected_index(step):
    return min(step, REFERENCE_STEP)


def pin_volts(step):
    return 0.0 if step >= PIN_LOW_FROM else TEST_PIN


def expected_units(step, vref):
    """The test pin's current in units: a source's weight, or the ladder's at the reference step."""
    if step < REFERENCE_STEP:
        return trim.SOURCE_UNITS[step]
    return REFERENCE_UNITS * (vref - pin_volts(step)) / vref


def expected_states(step):
    """en, tst and tref as STATES lists them."""
    states = np.zeros(len(STATES), dtype=bool)
    index = expected_index(step)
    states[-1 if index == REFERENCE_STEP else SOURCES + index] = True
    return states


def pwl(name, node, points):
    text = " ".join(f"{time:.6g}n {value}" for time, value in points)
    return f"{name} {node} 0 pwl 0 0 {text}"


def pulses(rises, widths, level="{vdd}"):
    """PWL points of test_step: a pulse from each rise after the first."""
    points = []
    for rise, width in zip(rises[1:], widths):
        points += [(rise, 0), (rise + EDGE_NS, level), (rise + width, level), (rise + width + EDGE_NS, 0)]
    return points


def deck(header, netlist, folder):
    rises, widths, _, end = timing()
    low_at = rises[PIN_LOW_FROM]
    saved = " ".join(["i(vitest)"] + [f"v({name})" for name in STATES])
    logic_outputs = " ".join([f"d_en{k}" for k in range(SOURCES - 1, -1, -1)]
                             + [f"d_tst{k}" for k in range(SOURCES - 1, -1, -1)] + ["d_tref", "d_ramping"])
    bridged = " ".join(f"d_{name}" for name in STATES)
    driven = " ".join(f"q_{name}" for name in STATES)
    routes = "\n".join(f"r{name} q_{name} {name} 1k" for name in STATES)
    return f"""* krisetdac test sequence through the logic's RTL
.include {header}
.include {netlist}
.include {ROOT}/circuits/krisetdac.spice
.include {ROOT}/benches/stimulus.spice

vdd vdd 0 {{vdd}}
vss vss 0 0
vref vref_pin 0 {{vref}}
rref vref_pin vref 100

* clock in the event domain, code held at 128 and ramp at 0
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=200p fall_delay=200p
vcode_high code_high 0 {{vdd}}
rcode7 code_high code7 1k
rcode6 code6 0 1k
rcode5 code5 0 1k
rcode4 code4 0 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k
rramp2 ramp2 0 1k
rramp1 ramp1 0 1k
rramp0 ramp0 0 1k

* tester: 50 ohm drivers into probe and pad, edges off the clock grid
{pwl("vrst_drive", "rst_drive", [(RESET_NS, 0), (RESET_NS + EDGE_NS, "{vdd}")])}
rrst rst_drive rst_n 50
crst rst_n 0 5p
{pwl("vtest_en_drive", "test_en_drive", [(rises[0], 0), (rises[0] + EDGE_NS, "{vdd}")])}
rtest_en test_en_drive test_en 50
ctest_en test_en 0 5p
{pwl("vtest_step_drive", "test_step_drive", pulses(rises, widths))}
rtest_step test_step_drive test_step 50
ctest_step test_step 0 5p

* logic
.model to_logic adc_bridge in_low=0.5 in_high=1.0 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={{vdd}} t_rise=200p t_fall=200p
.model logic d_cosim simulation="ivlng" sim_args=["{LOGIC}"] delay=300p
ainputs [rst_n code7 code6 code5 code4 code3 code2 code1 code0 test_en test_step ramp2 ramp1 ramp0]
+ [d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_en d_test_step d_ramp2 d_ramp1 d_ramp0] to_logic
alogic [d_clk d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_en d_test_step d_ramp2 d_ramp1 d_ramp0]
+ [{logic_outputs}] logic
aoutputs [{bridged} d_ramping] [{driven} q_ramping] from_logic
{routes}
rramping q_ramping ramping 1k

* forced test pin, 0.3 V until the reference step's second half
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code={READ_CODE}
vitest itest 0 pwl 0 {TEST_PIN} {low_at:.6g}n {TEST_PIN} {low_at + 20:.6g}n 0

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ {" ".join(f"en{k}" for k in range(SOURCES))}
+ {" ".join(f"tst{k}" for k in range(SOURCES))}
+ tref enable krisetdac
cload vout 0 20p

.control
set num_threads=1
* ngspice cuts trtol to 1 for the logic's XSPICE models unless xtrtol says otherwise, and
* every reading is taken after its step has settled
set xtrtol=20
save {saved}
tran 5n {end:.6g}n 0 50n
wrdata {folder}/sequence.txt {saved}
.endc
.end
"""


def sample(data, times_ns):
    """Pin current and logic states at each read time from the wrdata table: (currents, states)."""
    time = data[:, 0]
    times = np.asarray(times_ns, dtype=float) * 1e-9
    if np.any(np.diff(time) <= 0):
        raise MeasureError("the table's time does not rise")
    if times.min() < time[0] or times.max() > time[-1]:
        raise MeasureError(f"the run ended at {time[-1] * 1e9:.6g} ns, before the last reading")
    values = np.array([np.interp(times, time, data[:, column]) for column in range(1, data.shape[1], 2)]).T
    return values[:, 0], values[:, 1:]


def judge(currents, levels, vdd, vref):
    """Steps whose pin current or states are not those expected: (wrong steps, unit current, units read)."""
    currents, levels = np.asarray(currents, dtype=float), np.asarray(levels, dtype=float)
    steps = len(currents)
    if steps <= PIN_LOW_FROM or levels.shape != (steps, len(STATES)):
        raise MeasureError(f"expected more than {PIN_LOW_FROM} steps of {len(STATES)} states, got {levels.shape}")
    if not np.all(np.isfinite(currents)) or not np.all(np.isfinite(levels)):
        raise MeasureError("a reading is not a finite number")
    unit = trim.unit_current(currents[:SOURCES])
    units = currents / unit
    wrong = []
    for step in range(steps):
        expected = expected_units(step, vref)
        if abs(units[step] - expected) > TOLERANCE * expected or np.any((levels[step] > vdd / 2) != expected_states(step)):
            wrong.append(step)
    return wrong, unit, units


def trim_readings(currents, unit):
    """Tap resistance from the reference step at the test pin's level and at 0 V, and the trim code."""
    tap = trim.tap_resistance(currents[PIN_LOW_FROM], currents[REFERENCE_STEP], TEST_PIN, BOTTOM_SWITCH_OHMS)
    code, clipped = trim.trim_code(tap, unit, READ_CODE, LSB_OUT)
    return tap, code, clipped


def simulate(folder, header, netlist):
    if not LOGIC.is_file():
        raise MeasureError(f"{LOGIC} is missing: run make logic")
    (folder / "sequence.sp").write_text(deck(header, netlist, folder))
    log = folder / "sequence.log"
    try:
        result = subprocess.run(["ngspice", "-b", "-o", str(log), "sequence.sp"], cwd=folder,
                                capture_output=True, text=True, timeout=TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise MeasureError(f"ngspice ran past {TIMEOUT_S} s") from None
    except OSError as error:
        raise MeasureError(f"ngspice did not start: {error}") from None
    # Icarus cannot step back when ngspice rejects a time point after a clock edge, so the
    # shim's time-reversal message voids the run like any other error.
    found = errors((log.read_text(errors="replace") if log.is_file() else "").splitlines() + result.stderr.splitlines())
    if result.returncode != 0 or found:
        raise MeasureError(f"ngspice: {found[0] if found else f'exit {result.returncode}'}")
    return read_table(folder / "sequence.txt", 2 * (1 + len(STATES)))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd, vref = float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_VREF"])
    try:
        data = simulate(folder, header, netlist)
        currents, levels = sample(data, timing()[2])
        wrong, unit, units = judge(currents, levels, vdd, vref)
        tap, code, clipped = trim_readings(currents, unit)
    except MeasureError as error:
        sys.exit(f"error: sequence: {error}")
    for step, value in enumerate(units):
        print(f"step{step}_units = {value:.6g}")
    print(f"wrong_steps = {len(wrong)}")
    print(f"trim_code = {code}")
    print(f"trim_clipped = {int(clipped)}")
    print(f"unit_na = {unit * 1e9:.6g}")
    print(f"tap_kohm = {tap / 1e3:.6g}")


if __name__ == "__main__":
    main()
