Design review
=============

The architecture was reviewed before any circuit was drawn, by working concrete
cases through it at the worst corner. Each finding below names the case that
failed, how much it matters, what the design does about it, and the bench or
test that now watches it. A bench named here is a row of ``signoff run`` unless
it says otherwise. Findings R1 to R13 come from the first review of the plan,
P1 to P3 from a second reading of the plan and the specification, and R14 to
R20 from a review of the first circuit, which read its netlists, benches and
waveforms from a clean-clone sign-off and ran the project's own benches on
mismatch samples. R21 comes from the review of the model's plan, and R22 to
R27 from a review of the built design with every row met, which also ran a
supply step and a start-up at the top of the stated ``vref`` range.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A pfet_01v8 input pair in the reference amplifier needs its tail above
       the 1.62 V supply to take 0.6 V at ss, -40 °C, so the unit current is
       never set.
     - high
     - pfet_01v8_lvt pair in its own n-well tied to its source.
     - ``bias_loop`` prints the tail's Vsd at every corner, ``gain`` at the
       slow corner.
   * - R2
     - With one gain stage driving ``vbp``, the 0.3 V swing of ``vbp`` across
       corners moves the ladder voltage by 0.58 % after trim.
     - high
     - Two-stage reference amplifier, DC loop gain of 74 dB or more.
     - ``gain_error`` at every corner; ``bias_loop`` prints the DC loop gain.
   * - R3
     - A Miller capacitor around the reference leg with 5 to 13 pF on ``vbp``
       leaves 35° to 43° of phase margin.
     - high
     - The amplifier's own output stage drives ``vbp``, and ``ref`` is kept
       light so that its pole lies above the crossover.
     - ``bias_pm`` at every corner, with all 271 unit gates on ``vbp``.
   * - R4
     - A pfet_01v8 on switch at ss, -40 °C leaves 0.4 to 0.6 V for unit and
       cascode, and a fixed ``vbc`` pushes the unit out of saturation.
     - medium
     - lvt switches, and the reference leg ends in the same on switch as a
       steered source. The cascode gates sit at ``vss``: with the lvt switch
       holding the cell drain near 0.87 V, any gate bias from 0 to 0.27 V keeps
       unit and cascode saturated at every corner, and a replica-driven gate
       line made the DC solution fragile (see the design notes).
     - ``gain_error`` and ``function`` at the slow corner, ``test_current`` at
       every corner.
   * - R5
     - The buffer's input pair is tightest with its inputs at 0.3 V, and a
       plain first stage leaves code 16 more than half an LSB out.
     - medium
     - Folded-cascode first stage of 45 dB or more, pair in its own well.
     - ``offset`` and ``buffer_fit`` at every corner, ``buffer_code16``.
   * - R6
     - The bottom test switch, the test-mode current error and the load-to-ladder
       ratio enter the trim one for one and were missing from the gain budget.
     - medium
     - Bottom switch of 40 Ω or less, subtracted at its nominal value; test-mode
       error held to 0.05 %.
     - ``tests/test_trim.py`` varies the switch and the readings;
       ``gain_error``, ``test_current``.
   * - R7
     - Offset and untrimmed gain could add up to 2.5 to 3.1 LSB in the
       whole-circuit figure against its limit of 2 LSB.
     - high
     - The figure removes the sequence's mean and keeps the ideal slope, and
       the untrimmed gain is held to 0.3 %.
     - ``function_tt``, ``function``; ``linearity`` prints the untrimmed slope error.
   * - R8
     - A constant-gm bias falls to 0.53 of its typical current at the slow
       corner and stretches the settling to 1.8 µs.
     - medium
     - The buffer is biased from the V/R current through ``replica_bias``.
     - ``settling`` at the slow corner.
   * - R9
     - ``test_step`` sampled as a level skips sources, and an unsynchronised
       pulse can land the index anywhere.
     - medium
     - Two-flop synchronisers and one step per rising edge.
     - ``logic`` bench (``logic_bench``, ``logic_reset``) and its planted
       fault, ``test_step`` sampled as a level (1452 failures at tt).
   * - R10
     - 256-code sweeps by cold operating points can take CI past 30 minutes.
     - medium
     - Every sweep is one DC sweep of a decoded code voltage.
     - The wall time of each bench in ``doc/design_notes.rst``.
   * - R11
     - A 1 µA first stage slews ``vbp`` down from the supply in 7 to 28 µs.
     - low
     - The reference amplifier's output stage sinks 10 µA or more.
     - ``startup`` at every corner, 1 µs and 1 ms ramps.
   * - R12
     - Units at 0.28 V of overdrive leave ``vbp`` at 0.17 V at the slow corner.
     - high
     - Units at about 0.15 V of overdrive, with the area that 2 % then needs.
     - ``bias_loop`` prints ``vbp`` at every corner; ``bias_pm``, ``startup``.
   * - R13
     - At code 16 the output NMOS has 37.5 mV across it and leaves saturation,
       reading 5 to 7 mV low.
     - medium
     - Output NMOS at 0.1 V of overdrive or less, first stage of 45 dB.
     - ``buffer_code16`` and ``buffer_fit`` at every corner, ``offset``,
       ``gain_error``.
   * - P1
     - The gain row never needs a trim code away from 16, so two swapped taps
       in the switch tree pass every row while a real die 2 % low ends 2 %
       high.
     - high
     - The trim path is exercised with the bench reference 6 % low and 6 %
       high against the fixed 0.6 V target, and all 32 trim codes are checked
       in one DC sweep.
     - ``gain_reference_offset`` at the typical corner, ``trim_steps`` at
       every corner.
   * - P2
     - The buffered output can be 4, 2 and 1 mV high at codes 16 to 18 and
       still pass every row, since only its best-fit slope and offset are
       judged.
     - medium
     - The buffer's own error (output less twice the load node) is fitted over
       codes 16 to 255 and its largest deviation held under 1 mV.
     - ``buffer_fit`` at every corner and sample.
   * - P3
     - The trim formula is right only for readings taken at trim code 16. A
       part read at code 0 looks perfect and keeps an 8 % error.
     - high
     - The trim computation scales the tap by the code it was read at, so
       readings at any code give the same trim.
     - ``tests/test_trim.py`` reads the same die at codes 0, 7, 16 and 31.
   * - R14
     - Test mode reads neither the load-to-ladder ratio nor the feedback
       divider. With w 1 µm resistor units the two spread 0.28 % sigma, and
       the gain bench over ten fixed seeds at tt left two dies outside ±0.5 %
       after trim (+0.794 % and -0.517 %). The locked gain row runs without
       mismatch.
     - high
     - The load, the ladder and the feedback divider are built from one
       res_high_po unit of W 2.85 µm and L 51.42 µm (sigma 0.18 %): 25 units in
       the load, 32 unit lengths to tap 16, 16 units a side in the divider,
       which leaves sigma 0.058 % unseen by test mode. The gain bench takes its
       readings and its sweep in one ngspice process through the shared
       library, so both see the same die, and checks the supply and
       temperature that each analysis ran at. On the mismatch samples the
       model bench takes the same readings and trim code before its own
       readings and sweep, and gives the gain error from that sweep. The reference loop's nulling
       resistor went to 23 kΩ for the ladder's added 0.54 pF. With the drawn
       array and the ready detector on the loop, the output stage went to
       24 µA and the Miller capacitor to 5.4 pF, which keeps 63.3° or more at
       every crossed corner.
     - ``gain_mismatch`` at tt, slow and fast over five samples; ``bias_pm``
       at every corner and ``bias_loop`` at the crossed corners
       (``make crossed``, outside CI); the yield record over 1000 model dies
       (``make yield``, outside CI, ``doc/yield.rst``).
   * - R15
     - ``vbp`` starts at 0 V, so every unit runs at full drive until the
       reference amplifier pulls it up, and with code 128 applied through the
       ramp ``vout`` peaked at 1.96 V (fast, 1 µs ramp) against 0.30 V. The
       start-up row judged only the ladder.
     - high
     - A ready detector (``ready_detector``) watches the Kelvin tap against
       ``vref`` in a window wide enough for the amplifier's offset, ``vbp``
       lifting clear of vss, and the supply above 1.53 V; a timer then powers
       the output buffer and,
       about 3 µs later, raises ``ready``. Every steering cell gates its load
       and test enables with ``ready``, so the sources sit at the dump whatever
       the code, the test lines and ``rst_n`` do, and ``output_hold`` clamps
       ``vout`` and keeps the buffer from winding up until then. After
       ``ready`` a shunt on the load node lets the code in over about 1.5 µs.
       The timer has a single DC solution (no keeper), so every operating
       point starts with ``ready`` high. The reference loop's crossover was
       raised so that the ladder follows a 2 V/ms supply ramp within 1 %.
     - ``startup_quiet`` (``vout`` within 1 LSB of 0 V until the ladder has
       settled) and ``startup_overshoot`` (at most 2 % above its final value),
       both ramps, every corner, with code 128 applied from t = 0; ``startup``,
       and ``startup`` at the eight crossed corners (``make crossed``, outside
       CI); the ten slow-corner mismatch samples of ``linearity`` for the
       detector's operating point.
   * - R16
     - The whole-circuit sequence set binary bits 1 to 3 only together, so
       swapping code[1] and code[2] in the RTL left ``whole.error_lsb``
       unchanged while the DNL became -4/+2 LSB.
     - medium
     - The sequence ends 31, 17, 18, 20, 24, handing each binary source over
       to the next larger one, and ``whole`` prints the worst error of a step
       of 16 codes or fewer. With the swap planted in a copy, the typical run
       gives ``step_error_lsb`` 4.00 LSB and ``error_lsb`` 2.05 LSB, against
       0.012 and 0.078 LSB on the design.
     - ``function_steps`` at every corner, ``function_tt``, ``function``.
   * - R17
     - Every res_high_po was netlisted at w 1.0 µm, a width the kit does not
       make.
     - medium
     - Every res_high_po is at a kit width: the matched unit at W 2.85 µm and
       the others at W 0.69 µm in pieces of about 100 µm. Tap 16 is 32 unit
       lengths with 32 heads, against the load's equal count, so the code-16
       ratio holds over temperature.
     - ``trim_steps``, ``gain_error``, ``gain_mismatch``.
   * - R18
     - ``gate_crossing`` passes up to 0.5 V, but at the slow corner a switch
       stops conducting above about 0.15 V, and only s1's drain was probed.
     - medium
     - ``settling`` probes the drain of every source and prints the largest
       rise or dip in the 300 ns after each code step (9 to 63 mV on the
       design), held to 150 mV. The crossing level stays printed and stays a
       row, now the worse of s1 and s18. The planted mirrored-driver fault
       crosses at 1.2 to 1.3 V but moves the drains only 26 to 36 mV (slow and
       tt), because its slow edge leaves both switches off for about 1 ns, in
       which 16 units charge the drain's 90 fF by about 35 mV. That fault is
       caught by ``gate_crossing`` and not by the new row.
     - ``drain_excursion`` and ``gate_crossing`` at every corner.
   * - R19
     - CI took 31 to 41 minutes on the schematic, with ngspice solving on
       Sparse 1.3.
     - medium
     - KLU in the sign-off's ngspice options. The gain bench stops its sweep at
       code 16 and shortens its holds (4 min 38 s to 3 min 22 s side by side,
       the figure moved 0.007 %). A trial of shorter holds in the other benches
       was not kept: with the drawn array's larger output nodes the one-unit
       source needs about 1 µs to settle at the test pin, and the test-mode
       hold went up to 1.2 µs instead.
     - The bench wall-time table in the design notes.
   * - R20
     - A step from code 16 to 255 overshot at the buffered output by 101 to
       144 mV after slewing at 2.5 V/µs, a 20 % overvoltage on the buck's
       rail, while the settling row passed.
     - high
     - The output source could not follow the first stage, whose output then
       fell until the output NMOS turned off. The first stage now slews at
       half its former rate (tail and sinks at 6.25 µA) and the output source
       carries 75 µA, so the first stage sets the slew and never winds up.
       ``settling`` reads no overshoot or undershoot at any corner.
     - ``step_overshoot`` and ``step_undershoot`` (11 mV) and ``settling`` at
       every corner.
   * - R21
     - The kit draws mismatch per device instance in the order in which the
       netlist is expanded, so a deck that holds one block alone draws a
       different die from the whole DAC with the same seed. A model fed from
       block decks would differ from the transistors by two independent random
       INLs (σ about 0.25 LSB for the difference), and ``model_inl`` would fail
       on most samples with nothing wrong in the model.
     - medium to high
     - The ``model`` bench takes every parameter on the whole DAC's netlist in
       the same ngspice process as the transistor sweep: each source alone at
       the test pin at 0.3 V and 0 V, the load node and the buffer at four
       codes, then ``alterparam`` and ``reset`` into the 256-code sweep at the
       load node. Block Monte Carlo runs serve only the yield record, which
       draws its own dies.
     - ``model_inl`` at tt, slow and fast, five samples each.
   * - R22
     - The output followed the supply. At tt and code 128 a 50 mV supply dip
       with 100 ns edges took ``vout`` from 0.300 V to 0.200 V and then to
       0.435 V, because the reference amplifier's nfet output stage held
       ``vbp`` to vss above the loop's crossover while every unit's source
       moved with vdd.
     - high
     - A folded-cascode first stage into a pfet output stage, both referenced
       to vdd, and the cascode gate line carried with vdd above 80 kHz. The
       same dip now moves ``vout`` by 2.39 mV.
     - ``supply_rejection_10k``, ``supply_rejection_1m`` and ``supply_step``
       at every corner; the dip itself in the crossed configuration
       (``supply_dip``, run by hand); the planted fault on the cascode gate
       line's capacitor.
   * - R23
     - The ready detector compared 9/23 of the supply with ``vref``, so at
       the slow corner with ``vref`` at 0.636 V, the top of the range the
       datasheet stated, ``ready`` never rose and ``vout`` stayed at 0 V.
     - high
     - The gate stays on ``vref``, because nothing else on the die is
       accurate enough for a trip between 1.44 and 1.62 V, and the stated
       range narrows to ±3 % (0.582 to 0.618 V). The trip is 5/2 of ``vref``
       with a larger pair and mirror for a 10 mV sigma at slow.
     - ``startup_range``, ``startup_quiet_range`` and
       ``startup_overshoot_range`` at both ends of the range, every corner;
       the ``supply_gate`` rows of the yield configuration, run by hand.
   * - R24
     - The power-up sequence takes 17.5 µs to ``vout`` at tt and more at
       slow, and ``vbp`` parked at ``vdd`` adds its slew, so a 20 µs wake-up
       is out of reach.
     - medium
     - Wake-up within 40 µs at every corner, 20 µs as a stretch row.
     - ``wakeup`` and ``wakeup_stretch``.
   * - R25
     - The buffer's supply switch (pfet W 100 L 0.15) leaked 9.1 µA at the
       fast corner with its gate off.
     - medium
     - W 200 L 0.3, the same 3 mV drop and 65 pA of leakage at fast.
     - ``shutdown_current`` at every corner, ``shutdown_current_tt``.
   * - R26
     - ``test_en`` floating high sends every source to the dump and the
       buck's reference to 0 V, and the new ``enable`` pin has the same
       hazard.
     - low
     - The datasheet requires both pins driven. Every bench drives
       ``enable`` through 1 kΩ.
     - Datasheet pin table.
   * - R27
     - CI took 41 to 50 minutes against its 30-minute aim, and a
       ``linearity`` run on the extracted array took 307 to 383 s.
     - medium
     - The sweep benches integrate with a looser truncation tolerance, the
       model bench runs its readings and sweep in one transient and also
       serves ``gain_mismatch``, the logic benches set ``xtrtol``, and the
       loop benches read their DC figures from the AC runs' operating points.
       No row, corner or sample count changed.
     - The design notes' time table, from the final clean-clone run, and the
       pending list while the aim is missed.
