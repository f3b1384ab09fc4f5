krisetdac datasheet
===================

krisetdac is an 8-bit segmented current-steering DAC that sets the
dynamic-voltage-scaling target of a buck controller on a SKY130
power-management chip. It steps 2.34 mV over 0 to 0.6 V and drives the buck's
20 pF reference input through a buffer with a gain of 2. Five trim pins scale
the full scale over ±8 % in 0.5 % steps, and a test mode lets the production
tester read each current source alone and compute the trim code.

A reference amplifier forces the 0.6 V reference across a res_high_po ladder and
drives the gate line ``vbp`` of every unit current source, so the unit current
is V/R (195.3 nA). The 255 source units form 15 thermometer sources of 16 units
(s0 to s14) and four binary sources of 8, 4, 2 and 1 units (s15 to s18). Each
source goes to the 6 kΩ load, to the dump or to the test pin through three lvt
switches, whose make-before-break drivers keep one switch conducting through
every change of state. The load node reaches ``vref * code / 512`` and the
buffer doubles it, so ``vout = vref * code / 256``. The load, the ladder and the
buffer's feedback divider are built from one matched resistor unit, so the
full scale is a resistor ratio.

Block diagram
-------------

::

     bias_core ──ib_amp──► reference_amp ◄── vref
                                ▲ fb  │ vbp (gates of every unit)
                                │     ├──────────► replica_bias ──► ib_buf
   trim[4:0] ──► trim_ladder ◄── ref ◄── source_array ── s0..s18 ──► steering ×19 ──► load ──► buffer_amp ──► vout
                     │                  16 reference + 255 units      │dump │itest   │          ▲ buffer_feedback
                     └── itest                                        vss   itest  load_resistor
                                          ready_detector ──► ready (steering, output_hold)
   clk rst_n code[7:0] test_en test_step ramp[2:0] ──► krisetdac_logic ──► en[18:0] tst[18:0] tref, ramping

The source array and the buffer amplifier are drawn (``make layout``) and
simulated extracted, with capacitance, in every bench. The other analog blocks
are simulated on their schematic netlists with estimated wire loads, and the
logic is synthesisable SystemVerilog that runs as RTL in the benches and goes
through the OpenROAD flow for sky130hd.

The buffer amplifier is drawn in eight rows beside a channel of metal3 trunks.
Its input pair and mirror are interleaved units in common-centroid order with a
dummy at each end, the pair has its own n-well tied to its tail, and the Miller
capacitor is MIM over the pfet rows.

.. image:: buffer_amp.png

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 18 12 70

   * - Pin
     - Type
     - Function
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V.
   * - vref
     - analog in
     - 0.6 V reference, within 0.582 to 0.618 V (±3 %). After trim the output
       slope is 0.6 V / 256 a code for any ``vref`` in that range.
   * - vout
     - analog out
     - 0 to 0.6 V into the buck's 20 pF reference input.
   * - itest
     - analog
     - Test pin. The tester forces it, with sensing at the pin, and reads the
       current that flows out of it. In normal operation it is held at 0.3 V
       or left to the tester's force line.
   * - trim0 to trim4
     - digital in
     - Trim code, static. 16 (10000b) is nominal, and each step moves the
       full scale by 0.5 %.
   * - clk
     - digital in
     - 20 MHz. The code is registered on its rising edge.
   * - rst_n
     - digital in
     - Asynchronous reset, released on a clock edge. While it is low every
       source is at the dump.
   * - code[7:0]
     - digital in
     - DAC code, synchronous to ``clk``. It is the target that the output
       steps or ramps to (see DVS ramp).
   * - ramp[2:0]
     - digital in
     - DVS ramp setting, static and synchronous to ``clk``. At 0 a new code
       is applied at the next clock edge, and at k (1 to 7) the output moves
       one code every 2^(k-1) clock edges. A change takes effect at the next
       step.
   * - ramping
     - digital out
     - High while the applied code differs from ``code``, from a flip-flop.
       It falls on the clock edge that applies the last step, so the buck's
       power-good logic can wait for it and then for the analog settling.
   * - test_en
     - digital in
     - Test mode, asynchronous to ``clk``. It must stay low at least 100 ns to
       clear the sequencer. It must be driven and never left floating, because
       a floating high sends every source to the dump and ``vout`` to 0 V.
   * - test_step
     - digital in
     - Next source in test mode, asynchronous to ``clk``. One step is taken for
       each rising edge, however long the pulse. High and low at least 100 ns
       each, and the first rising edge at least 100 ns after ``test_en`` rises.
   * - enable
     - digital in
     - Power-down, active high, 1.8 V CMOS, asynchronous. Low turns the analog
       core off and clamps ``vout`` to ``vss``, and rising starts the power-up
       sequence again (see Power-down and brown-out). It must be driven and
       never left floating. A pin that is simply on is tied to ``vdd``.

There is no ready pin. An internal ready detector holds every source at the
dump and the buffer's output low from power-up until the current sources
conduct, the reference loop has settled and the supply is above 5/2 of ``vref``
(1.50 V at 0.6 V), and lets the first code in about 6 µs after all three. ``rst_n`` may therefore be released at
any time during power-up, and the code inputs may move freely, without the
output leaving 0 V early.

With ``ramp`` at 0 a code change appears at every switch on one clock edge. The test sequencer
takes ``test_en`` and ``test_step`` through two-flop synchronisers, so the test
pin shows the next source at most 200 ns (four clock edges) after a counted
edge, before the analog settling.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply ``vdd``
     - 1.62 to 1.98 V
   * - Temperature
     - -40 to 105 °C
   * - Reference ``vref``
     - 0.582 to 0.618 V, 0.6 V nominal
   * - Load on ``vout``
     - 20 pF
   * - Clock
     - 20 MHz
   * - Trim readings
     - 1.80 V and 27 °C, trim code then held at every corner

The ``vref`` range is set by the power-up hold and not by the trim. The
detector's supply gate compares 2/5 of ``vdd`` with ``vref``, so its trip
follows ``vref``: at 0.618 V it sits at 1.55 V, which leaves the 1.62 V supply
minimum more than three sigmas of the gate's own offset, and at 0.582 V it sits
at 1.46 V, still above the 1.39 to 1.43 V at which the reference loop settles
on a slow ramp at the slow corner. The trim itself reaches further (0.564 and
0.636 V both trim to within 0.2 % at tt), but start-up is only proven over
±3 %.

DVS ramp
--------

The logic holds an applied code between the target on ``code`` and the
decoder. With ``ramp`` at 0 the applied code takes the target at the next clock
edge, as a plain register would. With ``ramp`` at k from 1 to 7 it moves one
code toward the target every 2^(k-1) clock edges while ``ramping`` is high, so
the buck's reference slews at a fixed rate instead of stepping. Two steps are
never closer than 2^(k-1) edges, and a new target gets its first step at the
next clock edge once that spacing from the last step has passed. The ramp ends
exactly on the target. For example, at ``ramp`` = 1 a change from 112 to 144 takes 32
steps, 1.6 µs.

.. list-table::
   :header-rows: 1

   * - ``ramp``
     - Clock edges per code
     - Slope at 20 MHz
     - 0 to 255
   * - 0
     - the whole change on one edge
     - step
     - 50 ns
   * - 1
     - 1
     - 46.9 mV/µs
     - 12.8 µs
   * - 2
     - 2
     - 23.4 mV/µs
     - 25.5 µs
   * - 3
     - 4
     - 11.7 mV/µs
     - 51 µs
   * - 4
     - 8
     - 5.86 mV/µs
     - 102 µs
   * - 5
     - 16
     - 2.93 mV/µs
     - 204 µs
   * - 6
     - 32
     - 1.46 mV/µs
     - 408 µs
   * - 7
     - 64
     - 0.73 mV/µs
     - 816 µs

A target that changes during a ramp turns it around at the next step, never
by more than one code. A new ``ramp`` setting takes effect from the step after
the one in progress, and a change to 0 applies the target at that step. Reset
and test mode both clear the applied code to 0, so after either the output
climbs to its target at the programmed rate, a soft-start. The thermometer
decoder changes one thermometer source at most in each step, with the binary
sources handed over at the carries.

.. image:: ramp.png

The curve shows ``vout`` and ``ramping`` through a ramp from 112 to 144 and
back at ``ramp`` = 1, with the logic's RTL driving the transistor-level DAC. The
output follows the staircase about 85 ns late, so the slope fitted over the
middle 80 % of each direction reads about 0.4 % under the nominal 46.875 mV/µs,
and ``ramping`` falls on the clock edge of the last step.

.. list-table::
   :header-rows: 1

   * - Ramp at ``ramp`` = 1
     - tt
     - slow
     - fast
     - Limit
   * - Slope error, worse direction
     - -0.43 %
     - -0.42 %
     - -0.26 %
     - ±2 %
   * - Largest step against the ramp's direction
     - 0.065 mV
     - 0.105 mV
     - 0.029 mV
     - 1.17 mV or less
   * - Output past the target at the ramp's end
     - 0.0001 mV
     - 0.0002 mV
     - 0.0003 mV
     - 1.17 mV or less

Every figure in the table comes from the ``ramp`` bench in run K, the
clean-clone sign-off at commit cb7cf62, with the source array and the buffer
extracted and no mismatch. The curve was drawn from the same three runs by
``make datasheet``.

Supply rejection
----------------

The reference amplifier drives ``vbp`` from an output stage referenced to
``vdd``, so the gate line follows the supply above the reference loop's
crossover as well as below it, and each unit's source-gate voltage stays put.
The curve is ``vout`` against a small signal on ``vdd`` at code 255, with the
enables and the high trim pin on ``vdd`` as the logic would drive them.

.. image:: supply_rejection.png

.. list-table::
   :header-rows: 1

   * - Rejection at code 255
     - tt
     - slow
     - fast
     - Limit
   * - 10 kHz
     - 61.9 dB
     - 55.1 dB
     - 69.6 dB
     - 50 dB or more
   * - 1 MHz
     - 21.7 dB
     - 22.0 dB
     - 21.4 dB
     - 20 dB or more

Every figure in the table comes from ``signoff sim signoff/krisetdac.toml
supply_rejection --corner tt,slow,fast --samples 0`` at commit f398dba, with the
drawn source array extracted and no mismatch. The curve was drawn from the same
run (``python3 -m analysis.datasheet RUN --curve supply_rejection.png``), and
``make datasheet`` redraws it from the sign-off run with the other curves.
Above the loop's crossover the rejection falls to its least at about 3.2 MHz
(15.6 dB at tt, 14.8 dB at slow and 16.0 dB at fast, in the same run), above
the range that the two rows judge.

Power-down and brown-out
------------------------

With ``enable`` low the bias core is off with its start-up held, ``vbp`` sits
at ``vdd`` so that no unit conducts, the reference amplifier's tail and output
stage carry nothing, and the ready detector's supply divider is open. The
detector's timer is pulled back to ``vdd``, which puts the output hold in its
power-up state: the buffer unpowered, ``vout`` clamped to ``vss`` and every
source at the dump. The code inputs may keep any value.

When ``enable`` rises, the core goes through the same sequence as at power-up:
the bias core starts, the amplifier pulls ``vbp`` down from ``vdd``, the ladder
settles, the timer runs, and the first code is let in over about 1.5 µs. The
pin has a filter of about 50 ns, so a low pulse of a few tens of nanoseconds
is ignored. A longer pulse restarts the sequence: ``vout`` is clamped to 0 V
and comes back up through the power-up hold. In the wake-up bench, pulses of
0.1, 1 and 10 µs each took ``vout`` down to 0 V and back, never more than
0.23 % above its final value (run K).

The detector also watches the supply while ``enable`` is high. A supply that
falls back below the same trip of 5/2 of ``vref`` re-arms the timer, so a dip
to 1.20 V ends in the same clean restart as a power-up. The comparator decides
near 1.47 V (1.46 to 1.48 V over the corners) on a supply falling at 0.12 V/µs,
before the bias core stops at about 1.41 V, and if the bias goes first the comparator reads as a low supply.

.. list-table::
   :header-rows: 1

   * - Quantity
     - tt
     - slow
     - fast
   * - Supply current, 20 µs after ``enable`` falls
     - 0.017 µA
     - 0.005 µA
     - 3.6 µA
   * - ``enable`` rising to ``vout`` within ½ LSB of code 128
     - 20.8 µs
     - 25.6 µs
     - 17.7 µs
   * - Supply at which a 1.20 V dip re-arms the hold
     - 1.47 V
     - 1.48 V
     - 1.46 V

The figures come from run K, the clean-clone sign-off at commit cb7cf62, with
the source array and the buffer extracted and no mismatch. At the fast corner the power-down
current is leakage of the minimum-length logic at 105 °C. Most of the wake-up
time is the amplifier pulling ``vbp`` down from ``vdd`` until the ladder
settles (7.8, 10.2 and 6.2 µs after ``enable`` rises at tt, slow and fast), and
the rest is the timer and the release of the first code.

Test mode and trim
------------------

With ``test_en`` high every ``en`` is low and the sequencer raises one ``tst``
at a time. Its index starts at s0 and moves on once for each rising edge of
``test_step``, through s18, and then to the reference step, where ``tref``
moves the ladder's bottom from ``vss`` to the test pin. Further steps leave it
at the reference step. The tester computes the trim code as follows.

1. Power the die at 1.80 V and 27 °C, with any trim code (16 is usual), and
   wait 50 µs for the start-up.
2. Force the test pin to 0.3 V and raise ``test_en``. Within 200 ns the pin
   carries s0.
3. Read the pin current after it has settled: 1.0 µs for a 16-unit source and
   1.2 µs for s15 to s18, counted from the source's arrival at the pin.
4. Pulse ``test_step`` (at least 100 ns high and 100 ns low) to move to the
   next source, and read it. Repeat until s18 has been read.
5. Pulse ``test_step`` once more for the reference step. Read the ladder's
   current with the pin at 0.3 V, then force the pin to 0 V and read it again,
   each after 5 µs.
6. Drop ``test_en`` and hold it low at least 100 ns. The sequencer clears and
   the DAC returns to normal operation.
7. Compute the trim code with ``model/trim.py``. The tap resistance is
   ``R_tap = 0.3 V / (I(0 V) - I(0.3 V)) - 16.8 Ω``, the bottom switch's
   nominal on-resistance being subtracted, and the unit current is the sum of
   the 19 source currents over 255. The output slope at trim code ``c`` is
   ``2 (R_tap / 32) I_unit (1 + 0.005 (c - 16))``, whatever code the readings
   were taken at, because ``R_tap`` falls and ``I_unit`` rises by the same
   factor with the trim code. The trim code is the one whose slope lies
   nearest 0.6 V / 256, clipped to 0 to 31.

As an example, a die whose unit current reads 2 % low at code 16, with the tap
at its nominal 192 kΩ, gets trim code 20. Test mode cannot read the
load-to-ladder ratio or the buffer's feedback ratio. Both are matched by area,
and the yield record below gives what they leave.

Electrical characteristics
--------------------------

The table below is generated by ``make datasheet`` from one whole sign-off run
(``signoff run signoff/krisetdac.toml``), which it names. The corners
are tt (1.80 V, 27 °C), slow (ss, 1.62 V, -40 °C, high resistors and
capacitors) and fast (ff, 1.98 V, 105 °C, low resistors and capacitors).
Mismatch rows take fixed-seed samples, the same die at each corner. The typical
figure of a row judged on samples only is the median of its tt samples. A
figure marked "extracted array" comes from a bench that simulates the drawn
source array extracted, with every other block on its schematic. The model's
figures are the yield record's, below.

.. include:: characteristics.rst
   :start-after: ==========================

Curves
------

Each curve is drawn by ``make datasheet`` from the same sign-off run as the
table, and names the bench, corner and sample it shows.

.. image:: transfer.png

The transfer curve, with INL and DNL at the load node at tt and at the corner
and sample with the worst INL. Below code 16 the buffer's output stage leaves
saturation and the output stays a few millivolts above its line, which the
specification allows.

.. image:: settling.png

The step from code 16 to 255 and back into 20 pF.

.. image:: loop_gain.png

Loop gain and phase of the buffer at codes 16 and 255, and of the reference
loop with the array's gate load on ``vbp``.

.. image:: startup.png

Start-up with code 128 applied throughout, after supply ramps of 1 µs and 1 ms.

.. image:: trim_steps.png

The full-scale current at each of the 32 trim codes against code 16, and each
code's error from its 0.5 % step.

.. image:: model_inl.png

The model's INL against the transistors' at tt and at the sample where they
differ most. The model takes every source's current and output conductance,
the load and the buffer from readings on the same die in the same simulation
(``model/dac.py``, ``benches/model.py``).

Yield
-----

Records too long for the sign-off use the model. ``make yield`` draws 1000 dies
from spreads that block Monte Carlo runs measured (``make yield`` at commit
a2f13df), and gives the distributions of INL, DNL, offset and the gain error
after trim. That record predates the reference amplifier referenced to
``vdd``, which moved the gain after trim at the fast corner by about -0.19 %
(see the pending list), and it has not been made again.

.. include:: yield.rst
   :start-after: ===================

Logic
-----

The logic (``rtl/krisetdac_logic.sv``) holds the DVS ramp, the 4-to-15
thermometer decoder and the test sequencer, and every output comes from a
flip-flop. Its self-checking testbench and reset test run in Icarus (``logic``
bench), and ``flow/`` takes it through OpenROAD's stock flow for sky130hd with
the slow and fast Liberty, a 5 % derate and a hold margin. The routed block is
below.

.. image:: logic_layout.png
