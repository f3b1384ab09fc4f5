# krisetdac

krisetdac is an 8-bit segmented current-steering DAC that sets the dynamic-voltage-scaling target of a buck controller on a SKY130 power-management chip. It steps 2.34 mV over 0 to 0.6 V and drives the buck's 20 pF reference input through a gain-of-2 buffer. Five trim pins scale the full scale over ±8 % in 0.5 % steps, and a test mode lets the production tester read each current source alone.

A reference amplifier forces the 0.6 V bench reference across a res_high_po ladder, and its output `vbp` sets the gate of every unit current source, so the unit current is V/R. The 255 source units form 15 thermometer sources of 16 units and four binary sources of 8, 4, 2 and 1. Each source is steered to the 6 kΩ load, to the dump or to the test pin by three lvt switches whose make-before-break drivers keep one switch conducting through every change of state. The load, the ladder and the buffer's feedback divider are built from one matched 6 kΩ res_high_po unit (W 2.85 µm), so the full scale is a resistor ratio that test mode need not read. At power-up a ready detector on the reference loop holds every source at the dump and the buffer's output low until the loop has settled. The `enable` pin powers the analog core down and restarts the same sequence when it rises, and a supply that dips below about 1.45 V restarts it too.

```
 enable ──► enable_input ──enabled, disabled──► bias_core, reference_amp, ready_detector
   bias_core ──ib_amp──► reference_amp ◄── vref
                              ▲ fb  │ vbp (gates of every unit)
                              │     ├──────────────► replica_bias ──► ib_buf
                              │     │   cascode_bias ──vbc (cascode gates)
 trim[4:0] ──► trim_ladder ◄── ref ◄── source_array ── s0..s18 ──► steering ×19 ──► load ──► buffer_amp ──► vout (20 pF)
                   │                  16 reference + 255 units        │dump  │itest    │         ▲ buffer_feedback
                   └── itest                                           vss    itest   load_resistor
 ready_detector ──asleep, ready──► steering, output_hold (buffer supply, output clamp), cascode_bias
 clk rst_n code[7:0] test_en test_step ramp[2:0] ──► krisetdac_logic ──► en[18:0] tst[18:0] tref, ramping
```

## Results

The figures below come from the clean-clone run of `.ci/run` at commit cb7cf62 (run K). Every bench simulates the source array and the buffer amplifier extracted from their layouts, with capacitance, and every other block, the load, ladder and feedback divider among them, on its schematic netlist with estimated wire loads. The buffer's own row (`buffer_pm`, buffer_amp) comes from its configuration, with the buffer extracted and its divider on the schematic. The slow corner is ss, 1.62 V, -40 °C with high resistors and capacitors; the fast corner is ff, 1.98 V, 105 °C with low ones. Mismatch rows take 10 fixed-seed samples at each corner (5 for `gain_mismatch`, taken by the `model` bench). Crossed corners are recorded apart, in [doc/crossed_corners.rst](doc/crossed_corners.rst).

| Row | Limit | Worst | Where |
|---|---|---|---|
| INL at the load node (`inl`) | ≤ 1.0 LSB | 0.304 LSB | slow, sample 6 |
| INL, stretch (`inl_stretch`) | ≤ 0.5 LSB | 0.304 LSB | slow, sample 6 |
| DNL at the load node (`dnl`) | ≤ 0.5 LSB | 0.322 LSB | slow, sample 1 |
| Best-fit offset, codes 16 to 255 (`offset`) | ±20 mV | -5.86 mV | slow, sample 10 |
| Gain error after trim (`gain_error`) | ±0.5 % | -0.079 % | fast |
| Settling, code 16 to 255, ½ LSB (`settling`) | ≤ 2 µs | 0.697 µs | slow |
| Buffer phase margin at 20 pF (`buffer_pm`) | ≥ 55° | 75.9° | fast |
| Reference loop phase margin (`bias_pm`) | ≥ 55° | 71.7° | fast |
| Start-up after 1 µs and 1 ms ramps (`startup`) | ≤ 50 µs | 9.33 µs | slow |
| Test-mode current against normal mode (`test_current`) | ≤ 1 % | 0.066 % | fast |
| Supply current, worst code (`supply_current`) | ≤ 340 µA | 209.9 µA | tt |
| Whole circuit through its logic, typical (`function_tt`) | ≤ 2 LSB | 0.018 LSB | tt |
| Whole circuit through its logic (`function`) | ≤ 2 LSB | 0.027 LSB | fast |
| Model INL against transistors, code by code (`model_inl`) | ≤ 0.2 LSB | 0.020 LSB | slow, sample 4 |
| Logic bench failures (`logic_bench`) | 0 | 0 | RTL |
| Unknown outputs after reset (`logic_reset`) | 0 | 0 | RTL |
| Setup slack of the routed logic (`flow_setup_slack`) | ≥ 0 ns | 31.06 ns | slow and fast Liberty, 5 % derate |
| Hold slack of the routed logic (`flow_hold_slack`) | ≥ 0 ns | 0.0957 ns | slow and fast Liberty, 5 % derate |
| Routing violations (`flow_violations`) | 0 | 0 | routed layout |
| Gain error over mismatch, 5 samples (`gain_mismatch`, own) | ±0.5 % | -0.304 % | fast, sample 2 |
| Gain error with the reference 6 % off (`gain_reference_offset`, own) | ±0.5 % | 0.122 % | tt, vref 0.636 V |
| Trim step error, 32 codes (`trim_steps`, own) | ≤ 0.1 % | 0.018 % | fast |
| Buffer's own deviation from its best-fit line (`buffer_fit`, own) | ≤ 1 mV | 0.301 mV | fast, sample 7 |
| Buffered code 16 against twice the load node (`buffer_code16`, own) | ±1 mV | -0.102 mV | fast |
| Overshoot of the 16-to-255 step (`step_overshoot`, own) | ≤ 11 mV | 4.1e-07 mV | slow |
| Undershoot of the 255-to-16 step (`step_undershoot`, own) | ≤ 11 mV | 0 mV | tt |
| Output before the ladder has settled, code 128 through both ramps (`startup_quiet`, own) | ≤ 2.34 mV | 0.885 mV | slow |
| Output above its final value over the start-up (`startup_overshoot`, own) | ≤ 2 % | 0.060 % | slow |
| Load and dump gate crossing during a code step (`gate_crossing`, own) | ≤ 0.5 V | 0.0045 V | fast |
| Largest drain excursion during a code step (`drain_excursion`, own) | ≤ 150 mV | 60.7 mV | slow |
| Worst step of 16 codes or fewer through the logic (`function_steps`, own) | ≤ 0.5 LSB | 0.0074 LSB | fast |
| Test sequence through the logic's RTL, steps with the wrong source or `tref` (`test_sequence`, own) | 0 | 0 | tt |
| Supply rejection at 10 kHz, code 255 (`supply_rejection_10k`, own) | ≥ 50 dB | 55.9 dB | slow |
| Supply rejection at 1 MHz, code 255 (`supply_rejection_1m`, own) | ≥ 20 dB | 22.1 dB | fast |
| Output shift through a 20 mV supply step and back, code 255 (`supply_step`, own) | ≤ 2.34 mV | 1.87 mV | slow |
| Start-up at both ends of the vref range (`startup_range`, own) | ≤ 50 µs | 9.34 µs | slow, vref 0.582 V |
| Output before the ladder has settled, both ends of the vref range (`startup_quiet_range`, own) | ≤ 2.34 mV | 0.885 mV | slow, vref 0.582 V |
| Output above its final value over the start-up, both ends of the vref range (`startup_overshoot_range`, own) | ≤ 2 % | 0.053 % | tt, vref 0.618 V |
| Supply current 20 µs after `enable` falls, typical (`shutdown_current_tt`, own) | ≤ 1 µA | 0.017 µA | tt |
| Supply current 20 µs after `enable` falls (`shutdown_current`, own) | ≤ 10 µA | 3.59 µA | fast |
| `enable` rising to code 128 within ½ LSB (`wakeup`, own) | ≤ 40 µs | 25.6 µs | slow |
| Wake-up, stretch (`wakeup_stretch`, own) | ≤ 20 µs | 25.6 µs | slow |
| Output before the ladder has settled after `enable` rises (`wakeup_quiet`, own) | ≤ 2.34 mV | 0.00072 mV | tt |
| Output above its final value through `enable` pulses of 0.1, 1 and 10 µs (`wakeup_overshoot`, own) | ≤ 2 % | 0.225 % | tt |
| Output before the ladder has settled after a supply dip to 1.20 V (`brownout_quiet`, own) | ≤ 2.34 mV | 1.57 mV | fast |
| Output above its final value through the dip (`brownout_overshoot`, own) | ≤ 2 % | 0.093 % | fast |
| DVS ramp slope at `ramp` = 1 against 46.9 mV/µs, middle 80 % of each direction (`ramp_slope`, own) | ±2 % | -0.433 % | tt |
| Largest output step against the ramp's direction (`ramp_backstep`, own) | ≤ 1.17 mV | 0.105 mV | slow |
| Output past the target at the ramp's end (`ramp_overrun`, own) | ≤ 1.17 mV | 0.0003 mV | fast |
| Gate-line capacitance of the drawn array (`gate_load`, source_array) | ≤ 20 pF | 18.5 pF | slow |
| Buffer phase margin at 20 pF, the drawn buffer alone with its schematic divider (`buffer_pm`, buffer_amp) | ≥ 55° | 75.5° | fast |

In run K every configuration ended SIGNOFF PASS: the DAC's, with all 47 rows met, the source array's and the buffer amplifier's. `gain_mismatch`, which missed by 0.0007 % in run I, now reads -0.304 % at worst, because the reference amplifier's mirror was widened so that its diode sits at the output pfet's Vsg and the amplifier's offset moves by 0.02 mV instead of 0.36 mV between the 27 °C trim point and the fast corner (the design notes give the figures). The pending list holds CI's time aim alone. The source array's and the buffer amplifier's own configurations (`signoff/source_array.toml`, `signoff/buffer_amp.toml`) pass DRC in KLayout's deck and Magic's full rules, LVS and extraction, and each planted layout fault fails LVS as it should (a unit's output drawn to the next source's track, and an inn-side pair unit's gate drawn to inp). The six planted faults of `signoff/krisetdac.toml` were caught in run K: the mirrored gate driver (`gate_crossing`), `test_step` taken as a level and a ramp that passes its target (both `logic_bench`), a load string one unit short (`function_tt`), the cascode gate line's capacitor returned to vss (`supply_rejection_1m`) and the ready detector's divider switch tied on (`shutdown_current_tt`). In run K the operating point of five runs at slow (`bias_loop`, `buffer_loop` at code 255, `testmode` and `linearity` samples 6 and 7) was found only by ngspice's transient fallback, which signoff notes. The yield over 1000 model dies is in [doc/yield.rst](doc/yield.rst), from `make yield` at commit a2f13df, before the reference amplifier was redesigned and the buffer drawn: none fell outside a limit then, and the worst gain error after trim was -0.485 %. It has not been run again since.

![Source array layout](doc/source_array.png)

The source array above is rendered by `layout/render.py` from the layout that `make layout` builds: 17 rows of 16 unit slots in a ring of dummies, the output tracks over them, and the buses under them. The placement and its reasons are in `layout/source_array.tcl`.

![Buffer amplifier layout](doc/buffer_amp.png)

The buffer amplifier, above, is drawn by `layout/buffer_amp.tcl` in eight rows beside a channel of metal3 trunks, one a net. Its input pair and mirror are four units a side in the order ABBA BAAB with a dummy at each end, so a gradient along the row leaves both sides alike, and the pair sits in its own n-well tied to its tail. The folding sinks and both cascode pairs are ABBA, the output pfet and nfet have rows of their own (6 fingers of W 48, one finger of W 160), and the 2.45 pF Miller capacitor is two MIM units over the pfet rows. Its own configuration, `signoff/buffer_amp.toml`, ends SIGNOFF PASS at commit d862cf0: DRC in KLayout's deck and Magic's full rules, LVS, extraction, the phase margin at 20 pF on the block alone (75.5° at fast) and a planted layout fault (one inn-side pair unit's gate drawn to inp), which LVS catches. Every bench of the DAC now simulates the buffer extracted.

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the pins, the test mode and the tester's trim procedure, every row with its typical and worst figure, and the main curves.

## Use

The project needs ngspice 45 with its shared library and its Icarus co-simulation library, Icarus Verilog, Magic, Yosys, OpenROAD with its flow scripts under `FLOW_HOME`, Python 3 (and KLayout's Python module under `PYTHON_EXE` for the routed logic's picture) and the sky130A PDK under `PDK_ROOT`, and the sign-off command `signoff`, which is installed on the design machines. Only `SIGNOFF PASS`, the last line of `signoff run`, is signed off. `SIGNOFF OPEN` means that every miss is on the pending list.

```
make sim       # the whole DAC at the typical corner; writes build/transfer_tt.png
make layout    # the source array and the buffer amplifier in Magic, under build/layout
make check     # the Python tests, then signoff run on every configuration, then signoff/pending
make crossed   # each block's bench at the crossed corners, outside CI (doc/crossed_corners.rst)
make flow      # the logic through OpenROAD into build/flow, and doc/logic_layout.png
make yield     # block Monte Carlo and 1000 model dies, outside CI (doc/yield.rst, doc/yield.png)
make datasheet # the datasheet's curves and doc/characteristics.rst from the last make check
```

`make check` is the test command that CI runs (`.ci/run`). In run K, the clean-clone run of commit cb7cf62, a full `make check` took 53 minutes on 8 cores in a clean clone with an empty HOME and 374 minutes of processor time, and ended SIGNOFF PASS for the DAC, the source array and the buffer amplifier. Run J (commit cb3a075), before the ramp bench and the drawn buffer, took 52 minutes and 372 minutes of processor time. Run G (commit b18e326) took 41 minutes and 290 minutes of processor time before the supply, start-up range, power-down and brown-out benches were added. That is over the 30-minute and 200-processor-minute aim, which stands in `signoff/pending`, and inside the 120-minute limit. The design notes' time table gives each bench's share. It builds the logic for ngspice's d_cosim, regenerates the generated netlists, installs numpy, matplotlib and pytest into `.venv`, and runs the tests under `tests/`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `circuits/` | one hand-written SPICE subcircuit per leaf block, and `krisetdac.spice`, which joins them; `source_array.spice` and `trim_ladder.spice` are written by the scripts beside them |
| `rtl/` | the control logic in SystemVerilog: DVS ramp, thermometer decoder and test sequencer |
| `benches/` | ngspice testbenches; the gain, model and test-sequence benches in Python; the logic's SystemVerilog testbenches under `benches/logic/`; the shared stimulus (`stimulus.spice`, written by `stimulus.py`) |
| `model/` | the static model of the DAC (`dac.py`), the trim computation (`trim.py`) and the yield record's die draw (`dies.py`) |
| `analysis/` | measurement code (INL, DNL, best fit, settling, loop gain, phase margin), the figures each bench prints, and the datasheet's and yield record's writers |
| `layout/` | the Magic scripts that draw the source array and the buffer amplifier, and `render.py`, which draws `doc/source_array.png` and `doc/buffer_amp.png` from the built layouts |
| `signoff/` | the sign-off configurations (`krisetdac.toml` for the whole DAC, `source_array.toml` and `buffer_amp.toml` for the drawn blocks), the locked limits and the pending list |
| `crossed/` | configurations for the crossed corners, which CI does not run |
| `yield/` | block Monte Carlo benches for the yield record, which CI does not run |
| `flow/` | the logic's OpenROAD flow (sky130hd) and the script that prints its slack and violations |
| `tests/` | tests of the measurement, model and trim code, and planted faults under `tests/faults/` |
| `doc/` | datasheet, design review, design notes, records and plots |

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.62 to 1.98 V |
| vref | input | 0.6 V bench reference, 0.582 to 0.618 V |
| vout | output | 0 to 0.6 V into 20 pF |
| itest | analog | test pin, forced to 0.3 V by the tester |
| trim0 to trim4 | input | trim code, 16 (10000b) nominal |
| clk | input | 20 MHz code clock |
| rst_n | input | asynchronous reset, every source to the dump; it may be released at any time during power-up, because the sources stay at the dump until the internal ready detector has seen the reference loop settle with the supply above 5/2 of `vref` (about 6 µs after both), whatever `rst_n` and the code inputs do |
| code[7:0] | input | DAC code, the target that the output steps or ramps to |
| ramp[2:0] | input | DVS ramp setting, static. At 0 a new code is applied at the next clock edge, and at k (1 to 7) the logic moves the output one code every 2^(k-1) edges (46.9 mV/µs at 1, 0.73 mV/µs at 7) |
| ramping | output | high while the applied code differs from `code`. Reset and test mode clear the applied code, so the output then climbs to its code at the ramp's rate |
| test_en | input | test mode, asynchronous to `clk`; held low at least 100 ns to clear the sequencer; must be driven, never left floating |
| test_step | input | next source in test mode, one step for each rising edge however long the pulse; high and low at least 100 ns each, its first rising edge at least 100 ns after `test_en` rises |
| enable | input | power-down when low, active high, 1.8 V CMOS; rising restarts the power-up sequence; must be driven, never left floating |

## Trim

The tester reads each source alone at the test pin at 0.3 V, and the ladder current with the ladder's bottom switched to the test pin at 0 V and at 0.3 V. The second pair gives the tap resistance, from which the bottom switch's nominal 16.8 Ω is subtracted, and the 19 sources give the mean unit current. `model/trim.py` turns these into the output slope and picks the trim code whose slope lies nearest 0.6 V / 256. The readings may be taken at any trim code, since the tap resistance is scaled back to code 16 first. The code is computed at 1.80 V and 27 °C and then held at every corner.
