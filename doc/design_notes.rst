Design notes
============

Each entry is a failure met while the first cut was built, with its cause and
the fix. Figures come from ``signoff sim`` on the schematic netlists unless an
entry says otherwise.

Bias and reference loop
-----------------------

Unit out of saturation at the slow corner
   With the cascode gates at 0.3 V the units kept only 0.135 V of Vsd at ss,
   1.62 V, -40 °C and lost 6 % of their current. The lvt on switch holds the
   cell drain near 0.87 V there, so the cascode gate must sit at 0.15 V or
   below. Fixed by the cascode gate bias below.

Cascode gate bias from a replica column
   The first ``replica_bias`` set ``vbc`` at 75 mV from a column of unit,
   cascode and on switch whose cascode gate was its own output. Every DC
   solution of the whole DAC then needed gmin stepping, even from the previous
   solution, while the same circuit with an ideal ``vbc`` converged in a few
   Newton steps. A column without the self-referenced cascode converged, but to
   a second, latched state: ``vbp`` near 0 V pushed the replica current up,
   ``vbc`` rose to 1.3 V and shut every cascode, and the loop held it there.
   The array's window measurements show that any ``vbc`` from 0 to 0.27 V keeps
   unit and cascode saturated at every corner and at the crossings, with the
   slow corner binding. The cascode gates are therefore tied to ``vss``, and
   ``replica_bias`` keeps only the unit replicas that bias the buffer.

Start-up pull-up without a model bin
   A pfet_01v8 of W 0.42 and L 40 has no model bin. Two L 20 devices in series
   take its place in ``bias_core``.

Constant-gm current twice too high
   A source resistor of L 140 gave 1.94 µA. L 230 gives 0.98 µA at tt.

Reference amplifier gain of 68 dB at the fast corner
   The L 1 lvt pair kept only 0.18 V of Vsd, and an L 2 output device set the
   second stage's output conductance. The pair went to L 2 and the load, output
   device and mirrors to L 4, which gives 79 to 81 dB.

Reference loop phase margin of 56° at ff, 1.62 V, -40 °C
   The crossover had moved to 545 kHz. Cc was raised from 6.05 to 7.2 pF, which
   gives 61° at that crossing and 67 to 68° at the three corners.

Bottom switches near the 40 Ω limit
   The switch to vss read 36.8 Ω at the fast corner and the one to the test pin
   38.7 Ω at ss, 105 °C. They were widened to W 48 and W 56, which keeps both at
   or below 27.6 Ω.

Trim segment heads move the code-16 ratio
   A res_high_po head has no temperature coefficient, so a ladder of 14 units
   plus 16 trim pieces puts 30 heads below tap 16 against the load's 2, and the
   ratio drifts by about 0.09 % over temperature. The ladder now starts with one
   bottom piece whose length, with the 15 trim pieces up to tap 16, is exactly
   16 unit lengths with 16 heads. Tap 16 is therefore exactly 16 units at every
   corner, and the far taps are off by at most 0.036 % of full scale.

Gain after trim missed ±0.5 % on one die in eight
   Test mode reads the tap resistance and the unit current but never the
   load-to-ladder ratio or the divider's ratio. With w 1 µm units the load
   spread 0.26 %, the ladder to tap 16 0.09 % and the divider 0.10 %, and seeds
   7 (+0.794 %) and 3 (-0.517 %) of ten fell outside the limit. The load, the
   ladder and the divider are now built from one unit of W 2.85 µm and L 51.42 µm
   (6 kΩ with a 115 Ω head, sigma 0.18 %): the load is 25 units as five strings
   of five, the ladder to tap 16 is 32 unit lengths with 32 heads, and each side
   of the divider is 16 units. That leaves sigma 0.058 % that test mode cannot
   see. The same two seeds now give -0.049 % and -0.067 % (``gain``, tt).

Resistors at widths the kit does not make
   Every res_high_po was W 1 µm. The matched unit is W 2.85 µm, and the other
   resistors are W 0.69 µm at their old values, split into pieces of about
   100 µm. A single bottom piece of the ladder would have been 1.6 mm long, so
   the ladder has 17 bottom pieces and tap 16 still counts 32 units with 32
   heads, which keeps the code-16 ratio over temperature.

Reference loop margin after the larger ladder
   The ladder grew from about 620 to 5050 µm², about 0.54 pF of poly to
   substrate along it, and the phase margin at ff, 1.62 V, -40 °C fell from 61°
   to 56° (``bias_loop``). A 27 kΩ nulling resistor gave 67° there, but the
   reference step of the test reading then settled with a slow tail (8e-5 left
   after 4.5 µs). 23 kΩ gives 64° at that crossing and 69 to 70° at the three
   corners on the schematic array, and the step settles to 2e-5 in 5 µs.

Reference loop under 60° at the cold crossings with the drawn array
   The extracted array's gate line and then the ready detector on ``vbp`` and
   the Kelvin tap took the margin at fs, 1.62 V, -40 °C from 64° to 59.2° and
   then 58.4°, and at ff, 1.62 V, -40 °C to 59.4° (``bias_loop``). The Miller
   capacitor went from 7.2 to 8.0 pF, which moves the crossover down by a
   tenth and gives 62.5° and 63.3° there and 67 to 70° at the three corners
   (``bias_loop``, extracted array, the crossed-corner record). It then went
   to 5.4 pF with an output stage of three times the current, for the
   supply-ramp error in the next section.

Output buffer
-------------

Code 16 reading 2.1 mV high at the slow corner
   A plain pfet mirror (Vsg 1.31 V) held the folding nodes at 0.19 V and the
   sinks at the edge of saturation, so short cascodes turned the two sides'
   drain difference into about 1 mV of offset. A wider, shorter mirror raised
   the folding nodes to 0.25 to 0.33 V, and the cascodes went to L 1.

Offset of -3 to -6 mV with an lvt mirror at the fast corner
   The lvt mirror's Vsg of 0.34 V left no room for its cascode. The mirror and
   its cascodes are pfet_01v8.

Mirror in triode
   Body effect on the pfet cascodes raised their Vsg above the bias diode's,
   leaving the mirror 65 mV. A weaker diode (W 0.5, L 2.5) gives 0.18 to 0.31 V.

Random offset of 10 mV at 3 sigma
   The sinks' and mirror's gm were 2.1 and 1.8 times the pair's. Sinks equal
   to the tail, a tail of four units and larger areas give 5.6 mV at 3 sigma
   over 10 samples at tt.

Rising slew of 1.9 V/µs at the slow corner
   Cc went from 3 to 2.45 pF and the output source to 20 units (62.5 µA).

Input pair headroom
   With inputs at 0.3 V the pair's tail keeps 0.15 V at the slow corner, less
   than the planned 0.2 V. Its Vdsat is 76 mV, so it stays saturated, but the
   margin is thin. A lower-threshold pair would widen it.

Untrimmed gain spread under mismatch
   Over the 10 mismatch samples of ``linearity`` at tt the untrimmed slope of
   the buffered output lies between -3.0 % and +2.4 % (about 1.5 % sigma),
   where the plan expected about 0.5 % from the 16 reference units. It stays
   well inside the trim's -8 to +7.5 % range. The review of the first circuit
   traced it to the reference amplifier's offset (its degenerated input pair
   raises the weight of its load mismatch), which test mode reads and which
   moves less than 0.2 mV from -40 to 105 °C, so the trim removes it.

Overshoot of 100 to 145 mV on a rising step
   The output source (62.5 µA into 20 pF, about 2.5 V/µs) could not follow the
   first stage (12.5 µA into Cc, about 5 V/µs). On a step from code 16 to 255
   stage1 fell until the output NMOS turned off (0.37 V at tt, against 0.67 V
   settled), and when the divider's tap caught up with the load node stage1 still
   had to climb 0.3 V through Cc while the output ran on to 0.72 V. The tail and
   the sinks went down to two units (6.25 µA) and the output source up to 24
   units (75 µA), so the step is slew-limited by the first stage and stage1 stays
   where the output NMOS conducts. ``settling`` now reads no overshoot or
   undershoot at tt, slow and fast, and the rising step settles in 0.66, 0.75 and
   0.55 µs (0.52, 0.57 and 0.45 µs before). A scan of the output source on a
   buffer-only testbench, not kept, put the onset of overshoot near 18 units at
   the fast corner. The supply current stays at 161 µA (``supply``, tt).

Slower loop after the slew fix
   Halving the tail halves the pair's gm, so the crossover at code 255 fell from
   2.9 to 1.6 MHz and the phase margin rose to 80 to 86° (``buffer_loop``). The
   output NMOS went from W 40 to W 160 to win back some gain at code 16, where it
   is in triode. The falling step now settles in 0.90 to 0.99 µs, and the slew at
   the slow corner is 1.67 V/µs, under the 2 V/µs of the settling budget, but the
   step still settles in 0.75 µs.

Numerical noise in the overshoot figure
   A clean step leaves about 1e-7 mV in ``overshoot_mv``, which the sign-off would
   take for a missing unit prefix, so the settling bench lists both excursion
   figures in ``as_printed``.

Buffer phase margin lost to the divider's poly
   The larger divider's 0.5 pF of poly cost the buffer 8° at the fast corner
   (62.7° against 70.5°, before the slew fix). A 0.17 pF MIM capacitor across
   the upper string keeps the divider at 2:1 above the buffer's crossover and
   restores the margin.

Start-up
--------

Start-up hold left the operating point unsolvable
   The first ready detector (a window on the Kelvin tap, a check that vbp has
   lifted, a timer, and a clamp on the output) met the two start-up rows at
   tt, slow and fast, but in a clean-clone sign-off the DC operating point of
   ``linearity`` failed (gmin and source stepping both gave up) on slow
   samples 3 and 6. ngspice then starts the transient from its own guess, the
   detector times out from scratch, and on sample 3 the codes read in the first
   microseconds came out wrong (INL 199 LSB). The cause was a keeper of a few
   nA that pulled the timer back up whenever the window opened: with it the
   timer had two DC solutions, and gmin stepping, which meets the loop
   unsettled on its way, could not find its way from one to the other. The
   keeper is gone, so that at DC the settled loop's sink holds the timer at
   vss and ``ready`` high, with one solution. A lapse after ``ready`` then
   never drops the output, which is what the output wants. With it,
   ``linearity`` at slow over its ten mismatch samples converged on every
   one (sample 10 after true gmin stepping) with ``ready`` at the rail in each
   operating point, and read INL 0.14 to 0.32 LSB (``signoff sim linearity
   --corner slow --samples 10``).

Ready in the middle of a slow ramp at the crossed corners
   ``startup`` at the eight crossings (``make crossed``) missed
   ``startup_quiet`` on the 1 ms ramp at two of them. At fs, 1.62 V, -40 °C the
   reference loop has too little headroom to regulate below about 1.45 V: the
   ladder swung between 0.47 and 0.85 V from 760 to 880 µs while ``vbp`` was
   already clear of vss, the tap passed through the window often enough for
   the timer to run out, and ``ready`` rose at 884 µs, 10 µs before the ladder
   settled (312 mV early). The detector now also waits for the supply to pass
   1.53 V (vref against 9/23 of vdd), 90 mV under the lowest supply and 80 mV
   over the highest level at which the ladder had settled at any crossing.
   ``ready`` then rises at 952 µs there and the row reads 0.05 mV.

Ladder off by the supply's ramp at ff, 1.98 V, 105 °C, high resistors
   At that crossing the loop regulates from 1.1 V, but the ladder ran 1.27 %
   above its final value for as long as the supply ramped: ``vbp`` follows
   vdd at 2 V/ms, the Miller capacitor draws 16 nA from the first stage for
   it, and the pair gives that only with the tap 7.6 mV high. The ladder was
   inside its 1 % band only once the ramp had ended, so the output, up at the
   code from 779 µs, read 304 mV "early" on ``startup_quiet`` although it sat
   1.3 % above its final value, inside ``startup_overshoot``. The error is the
   ramp rate over the loop's crossover, and that crossing had the lowest
   crossover (0.22 MHz). Three attempts, each ``startup`` at that crossing:

   1. A feed-forward of 1 pF from vdd into a diode, mirrored eight times into
      the first stage's output, cancelled the error on the slow ramp (peak
      0.5 %, ladder settled at 543 µs). After a 1 µs ramp the unbiased diode
      let its charge go as a tail of about 8 pF · nVt / t, which kept the
      ladder creeping for 20 µs: the fast-ramp start-up went from 6 to 22 µs
      and ``ready`` rose 2 µs before the ladder settled (5 mV early). Taken
      out.
   2. A higher crossover: the pole at ``vbp`` is the output stage's gm against
      the array's 18.5 pF, so twice the output current (16 µA) lets the
      Miller capacitor drop to 6.0 pF at the same margin (62.9° at fs_cold,
      64.9° at ff_cold). The crossover there rose to 0.29 MHz and the ladder
      settled at 562 µs, inside the ramp, with a peak of 0.97 %, just inside
      the 1 % band.
   3. Three times the output current (24 µA) and 5.4 pF: 0.33 MHz there,
      peak 0.87 %, ladder settled at 558 µs, and 63.3° or more at every
      crossing and corner (``bias_loop``). This is the design. It costs 16 µA
      of supply current.

Buffer overshoot on the first code after the hold
   Released from its clamp in one step, the buffer took the load node's jump
   from 0 V to the code and overshot by 2 to 80 %. A shunt on the load node
   whose gate runs down at 0.2 V/µs on one unit current now lets the code in
   over about 1.5 µs, and ``startup_overshoot`` reads under 1 % at every
   corner.

Ready before the ladder on a fast ramp at fs, 1.98 V, 105 °C
   With the reference amplifier referenced to vdd (commit f398dba),
   ``startup`` at fs_hot (``signoff sim crossed/krisetdac.toml startup
   --corner fs_hot --samples 0``, part of the run ``build/crossed_amp`` in the
   crossed-corner record) missed ``startup_quiet`` and ``startup_overshoot``
   on the 1 µs ramp. ``ready`` rose at 7.68 µs with the ladder at 0.10 V and
   ``vbp`` still slewing down from vdd through 1.12 V, the ladder settled at
   9.53 µs, and ``vout`` peaked at 469.6 mV (57 % over its final 299.1 mV).
   The new amplifier brings ``vbp`` down from vdd, so the array stays dark
   and the tap stays near 0 V for several µs, a state the old amplifier,
   which started with ``vbp`` at vss, never held. In it the detector's window
   read a tap at 0 V as inside the window. Its tail sat at 0.77 V and both
   pair devices worked in triode against their 0.65 V diode loads, so the
   ``vref`` side still carried 0.33 µA, as much as the pull-up it is compared
   with (operating point at 3 µs on the 1 µs ramp). The timer therefore ran
   while the array was dark. The detector now also requires the units to
   conduct: four unit replicas on ``vbp`` must outpull one bias unit before
   the timer may run. At fs_hot ``ready`` then rose at 13.4 µs with the
   ladder settled, and the output peaked at 0.007 % over its final value,
   1.26 mV before the ladder settled, at all three ``vref`` values
   (``startup``, fs_hot, crossed configuration, commit c8cdfae). Every other
   crossing and both ends of the ``vref`` range also meet the start-up rows
   with the check (see the crossed-corner record).

Supply rejection
----------------

The output followed the supply
   At tt and code 128 a 50 mV supply dip with 100 ns edges (1.80 to 1.75 to
   1.80 V) took ``vout`` from 0.300 V to 0.200 V and then to 0.435 V, and the
   ladder top from 0.653 V to 0.446 V and 0.889 V (``supply_dip``, tt, commit
   c931808). The reference amplifier's output stage was an nfet from vss with
   its Miller capacitor back to the first stage, so above the loop's crossover
   it held ``vbp`` still against vss while every unit's source moved with
   vdd. Its rejection was 16.6 to 20.6 dB at 10 kHz, and at 1 MHz the output
   moved more than the supply (``supply_rejection``, tt, slow and fast,
   commit c931808). The amplifier is now a folded cascode into an lvt pfet
   common-source stage from vdd, with its mirror also on vdd, so above the
   local bandwidth the output stage looks like a diode from vdd and the
   array's gate capacitance carries ``vbp`` with the supply. The same dip now
   moves ``vout`` by at most 2.39 mV (0.2975 to 0.3022 V) and the ladder top
   by 7.4 mV, and ``vout`` is back within half an LSB 0.07 µs after each edge
   (``supply_dip``, tt, commit f398dba, crossed configuration).
   The other bias lines that set a current from vdd hang from it in the same
   way: the buffer's bias copies the units from ``vbp``, and the bias core's
   line ``ib_amp`` is a pfet diode on vdd.

Cascode gates on vss moved the units
   With the new output stage alone, the 20 mV step at code 255 still moved
   ``vout`` by 4.87 mV at tt and 5.90 mV at slow (``supply_step``, a first
   cut that was not committed). The cascode gates sat on vss, so each unit's
   drain node and the gate line's wiring to ``vbp`` moved against the supply.
   The new ``cascode_bias`` block holds the gates at vss through 390 kΩ for
   DC and carries them with the supply through 5 pF above about 80 kHz. A
   clamp holds them at vss while the output is asleep, because a fast supply
   ramp would otherwise lift them and cut off every cascode. The reference
   column's shields in the source array were tied to vdd and coupled 0.27 pF
   from the supply into the reference leg, which the loop then cancelled by
   moving every unit; they now go to vss (commit 33b9e01). The step then read
   1.70 to 2.13 mV over the corners (``supply_step``, commit 637253c).

Start-up singular with a long cascode-bias diode
   The folded cascode's bias diode was first one nfet of W 0.42, L 20. The
   start-up transient at the slow corner stopped as singular at its first
   time point. Two L 10 halves in series work (commit 13a1066). The folding
   sinks went to W 4 at the same time, for headroom at the fast corner.

A larger Miller capacitor left the test reading unsettled
   At 6 pF the rejection near 1 MHz was better, but the loop slowed at the
   test reading's reference step, where the ladder runs at half current: the
   step was still 4e-5 off after 4.5 µs of its 5 µs hold. The capacitor is
   back at 5.4 pF, and the step settles to 2e-5 (commit 637253c). The output
   stage's nfet sink went to W 48, L 4 in the same commit, which keeps the
   capacitance from ``vbp`` to vss small.

What the new amplifier moved
   Against the amplifier it replaced (run G at commit b18e326, and the same
   benches at tt on the power-down branch before the merge), ``bias_pm`` went
   from 68.4° at worst (fast) to 72.5° at fast, 76.6° at tt and 79.0° at slow,
   with 78.4 to 89.3 dB of loop gain (``bias_loop``, commit 637253c). The
   supply current at tt rose from 185.0 to 217.6 µA, because the output stage
   draws 48 µA instead of 24 µA and the folding branches and their biases add
   the rest (``supply``, tt, commit f398dba). ``settling`` at tt read 0.628 µs
   before and 0.630 µs after (``settling``, tt, commits 189dad7 and f398dba).
   Over mismatch, from run G to run I (the clean-clone runs at commits b18e326
   and 488087d), the worst INL went from 0.384 to 0.303 LSB, DNL from 0.318 to
   0.322 LSB, offset from -7.85 to -5.62 mV and ``buffer_fit`` from 0.388 to
   0.307 mV. The samples are not the same dies in the two runs, because every
   added device moves the fixed-seed draws of the devices after it. Settling
   at slow stayed at 0.709 µs and ``bias_pm`` at fast rose from 68.4° to
   72.4°.

Gain after trim moved at the fast corner
   ``gain_error`` without mismatch went from 0.044 % at worst (slow, run G) to
   -0.186 % at fast (run I), and ``gain_mismatch`` read -0.5007 % on fast
   sample 2, 0.0007 % past its limit (run I). The trim is computed at 1.80 V
   and 27 °C and held, so any change of the gain between that point and a
   corner stays. The amplifier's own offset was what moved. We measure it in
   a unity loop with a reference column and the ladder to tap 16
   (``reference_offset`` in the yield configuration, run by hand), at the
   corner and then at 27 °C and 1.80 V on the same die. At ff the offset was
   -0.32 mV at the trim point and -0.68 mV at 105 °C and 1.98 V, so the gain
   fell by 0.06 % (``reference_offset``, fast, no mismatch, commit c443e0d).
   With the first stage's mirror replaced by an ideal current-controlled
   source in a scratch copy, the offset stayed under 4 µV at both points, so
   all of it came from the mirror. Its diode sat 24 mV deeper than
   ``stage1``, which the L 1 output pfet sets, and its output resistance
   falls when hot. We widened the mirror from W 16 to W 21 at L 4, which
   brings the two Vsg together at ff. Widths of 16, 20, 21, 22 and 24 gave
   drifts of -0.36, -0.05, +0.02, +0.08 and +0.21 mV at fast in the scratch
   loop. The drift is now +0.019 mV at fast and -0.064 mV at slow
   (``reference_offset``, fast and slow, no mismatch, commit a08c008),
   against -0.359 and -0.036 mV at commit c443e0d. ``gain_error`` at fast
   went from -0.186 % to -0.075 % and ``bias_pm`` at fast from 72.4° to
   71.7° (``gain`` and ``bias_loop``, fast, commit a08c008, against run I).
   ``gain_mismatch`` on the five fast dies now spans -0.277 % to +0.216 %,
   against -0.5007 % at worst in run I (``model``, fast, 5 samples, commit
   a08c008). No device was added, so the samples draw the same numbers. In
   run K, the clean-clone run of commit cb7cf62, ``gain_mismatch`` read
   -0.304 % at worst over the fifteen dies (fast, sample 2) and ``gain_error``
   -0.079 % (fast).

Random offset of the reference amplifier drifts at slow
   The trim takes out the amplifier's random offset at 27 °C, but not its
   drift. Over 60 dies the offset is 4.6 mV sigma at fast and 5.5 mV at
   slow, and its drift from the trim point is 0.18 mV sigma at fast and
   0.54 mV at slow, 0.03 % and 0.09 % of gain (``reference_offset``, 60
   samples, fast and slow, commit a08c008). With the narrower mirror of
   commit c443e0d it was 0.20 and 0.62 mV. Folding sinks degenerated by 195 kΩ, tried in a
   scratch copy, moved the offset's spread only from 4.6 to 4.2 mV at fast,
   so the lvt mirror carries most of it. The gain budget gives the reference
   offset drift 0.03 %, which holds at fast and is missed at slow by this
   random part. The mirror cannot be made larger without putting its pole
   under the loop's crossover, so a degenerated or cascoded mirror is the
   next step, to be taken when the amplifier is drawn.

Operating points of linearity on slow samples
   In run I four ``linearity`` runs at slow (samples 2, 3, 6 and 8) and in
   run H one (sample 4) found their operating point only by ngspice's
   transient fallback, which signoff notes. Their figures lie inside the
   spread of the other samples, and the sweep starts from the transient's
   end, but the operating point of the whole DAC on those dies is still not
   robust. It has not been traced yet.

Power-down, brown-out and the vref range
----------------------------------------

Supply gate at the top of the stated vref range
   The ready detector compared 9/23 of the supply with ``vref``, so with
   ``vref`` at 0.636 V, the top of the range the datasheet then stated, the
   gate needed 1.625 V and ``ready`` never rose at the slow corner. We kept the
   gate on ``vref`` and stated a narrower range of ±3 % (0.582 to 0.618 V)
   instead of building a trip that ignores ``vref``. The trip has to land
   between the supply at which the loop settles on a slow ramp and the 1.62 V
   minimum, a window of under 200 mV, and ``vref`` is the only voltage on the
   die that holds still over process and temperature. A device threshold does
   not: the reference amplifier's bias diode, a pfet near 1 µA, sits at a Vsg
   of 1.03 V at fast, 1.14 V at tt and 1.23 V at slow (operating points at
   1.75 V), and a trip built on such a voltage would move by a multiple of
   that. The trip is now 5/2 of ``vref`` (1.455 to 1.545 V over the range)
   with a low-offset pair. The loop itself needs more supply at a higher
   ``vref``, which the gate follows. On the 1 ms ramp at slow the ladder settled at
   1.39, 1.41 and 1.43 V of supply for ``vref`` at 0.582, 0.600 and 0.618 V
   (``startup``, slow, commit e60a2ac), and at 1.21 V (tt) and 1.12 V (fast).
   The trips and their spread are in the next entry.

Offset of the supply gate
   With the first gate's pair (lvt, 10/1) and mirrors (1/4) the trip spread
   22 mV sigma at slow with ``vref`` at 0.618 V (30 mismatch samples of the
   gate alone), so mean plus three sigma came to 1.654 V, above the lowest
   supply. Making the pair four times larger took the spread to 18 mV, and
   the nfet mirror four times larger to 18 mV as well, so both mattered. The
   gate now has a 20/2 pair, 2/8 mirrors and 8/8 units. A 40/4 pair with 4/16
   mirrors gave 8 mV, but the mirrors lagged a falling supply (see the
   brown-out entry below). Over 40 samples of ``signoff sim
   yield/krisetdac.toml supply_gate`` (commit 010730f) the supply at which
   the gate opens on a rising supply is:

   .. list-table::
      :header-rows: 1

      * - Corner
        - vref 0.582 V, mean
        - vref 0.618 V, mean
        - sigma
      * - tt
        - 1.454 V
        - 1.544 V
        - 9.2 mV
      * - slow
        - 1.461 V
        - 1.550 V
        - 9.5 mV
      * - fast
        - 1.448 V
        - 1.538 V
        - 8.9 mV

   Mean plus three sigma is at most 1.579 V (slow, 0.618 V), 41 mV under the
   lowest supply, and mean less three sigma is at least 1.422 V (fast,
   0.582 V), 33 mV over the highest supply at which the ladder settled at
   that ``vref`` (1.39 V, at slow).

A pull-up that was not weak
   To make an unbiased comparator read as a low supply, its output first had
   a pull-up of two W 0.42 L 20 pfets with their gates at ``vss``, as in the
   bias core's start-up. They carried 0.2 µA at tt, as much as the
   comparator's own unit, and held the output high at 1.75 V. An nfet of the
   same size gave no operating point at all at ss, -40 °C. The pull-up now
   sits on ``supply_low`` behind the comparator, where eight timer units pull
   against it, and a 0.1 pF capacitor to ``vdd`` carries ``supply_low`` up
   with the supply below 1.1 V at slow, where the pfets are off.

Operating point lost at code 128
   With a re-arm pfet on the timer driven by ``supply_ok``, the operating
   point of the whole DAC at code 128 failed at tt (dynamic and true gmin
   stepping and source stepping all gave up, and ngspice fell back to a
   transient operating point). With the pfet taken out, dynamic gmin stepping
   converged. The comparator passes through "supply low" on the way, and the
   re-arm then throws the timer and every steering cell over. The re-arm now
   acts through a 0.3 pF capacitor from ``supply_ok``: a falling edge holds
   it on for about 0.3 µs, and at DC it is off. The operating point converges
   again by dynamic gmin stepping (``shutdown``, tt, slow and fast, commit
   e60a2ac). That coupling did not hold once the new amplifier went in, as
   the entry on the re-arm below describes.

Brown-out seen at 1.38 V and the hold half re-armed
   In the first ``brownout`` run (tt) the supply fell to 1.20 V and came back,
   ``ready`` stayed high throughout, and ``vout`` rose to 0.418 V as the
   supply returned (44 % over its final value). The comparator saw the supply
   falling at 0.12 V/µs about 0.5 µs late, at 1.38 V: its 1.2 MΩ divider and
   the 4/16 mirror were too slow. Then the re-arm, kicked through 0.1 pF at
   that low supply, lifted the timer only from -0.39 V to 0.74 V. The timer's
   capacitor to ``vdd`` had dragged it below ground as the supply fell. The
   divider is now a quarter of the impedance (5.3 µA at 1.62 V), the mirror
   2/8, and the kick goes through 0.3 pF into a W 8 pfet. The supply is now
   seen at 1.45, 1.46 and 1.44 V at tt, slow and fast, the output stays
   within 0.22 mV of 0 V until the ladder has settled again, and it never
   passes its final value (``brownout``, commit e60a2ac).

Enable input lost the operating point
   The first enable input had a Schmitt trigger behind its 50 ns filter. In a
   ``gain`` run at tt on mismatch sample 2 every operating point failed
   (dynamic and true gmin stepping and source stepping), ngspice fell back to
   a transient operating point that left the hold still running, and the
   sweep read a gain error of -17.1 %. Gmin stepping pulls every node toward
   ``vss``, and the filter's node, fed through 50 kΩ, sagged far enough for
   the power-down lines to turn over part way through. The trigger's
   hysteresis made that a jump, and the timer's re-arm then threw the hold and
   every steering cell over at once. The same operating point converged with
   the trigger's feedback devices taken out, and also with the timer's re-arm
   taken out. Plain inverters behind the filter fixed ``gain`` at tt, but
   ``linearity`` at slow then lost its operating point on samples 1 and 2 in
   the same way. The filter now sits behind the input inverter, where its
   node is at ``vss`` while enabled, so gmin only holds it there, and both
   samples converge by dynamic gmin stepping. A pulse at the filter's edge
   can pull the timer up part way, which is still a state of the power-up
   sequence, because ``asleep`` trips above ``ready`` on the timer. On a deck
   of the enable input alone, not kept, low pulses of 30 ns left ``enabled``
   above 1.75 V at tt and slow and at 1.11 V at fast, pulses of 60 ns took it
   to 0.39 V or lower at every corner, and a 100 ns pulse took it to 0 V and
   held it low for 87 to 95 ns.

Hysteresis on the supply gate lost the operating point at fast
   The gate first had 20 mV of hysteresis, from a short piece of the divider
   that a switch on ``supply_low`` shorted until the supply had passed. With
   the enable filter moved, the operating points of ``shutdown`` and
   ``brownout`` at fast failed, and ngspice fell back to a transient operating
   point. That operating point converged with the switch taken out, and also
   with the amplifier's two power-down devices taken out, so neither alone was
   wrong. Without the switch the earlier failures converged as well (``gain``
   at tt on sample 2, ``linearity`` at slow on samples 1 and 2). We took the
   hysteresis out. The same trip now sees a falling supply, and there is no
   fold left in the gate for gmin stepping to cross.

Re-arm through a capacitor lost the operating point with the new amplifier
   Once the power-down branch and the new amplifier were merged, 10 of the 12
   benches run at tt fell back to a transient operating point, and the
   figures taken from them moved: the buffer's error at code 255 read
   -1.08 mV instead of -0.023 mV, and ``settling`` 0.776 µs instead of
   0.628 µs (``buffer_loop`` and ``settling``, tt, commit d07fdfd). Each
   part converged alone. On the code-255 operating point, the old ready
   detector converged by dynamic gmin stepping, and so did the new one with
   its supply re-arm pfet taken out. The pfet's gate was coupled from
   ``supply_ok`` through 0.3 pF against two long pfets of a few nA, and gmin
   stepping pulled that gate down, so the re-arm fired part way through. A
   pull-up of a few µA converged but shortened the pulse. The re-arm is now a
   pulse from a NAND of ``supply_low`` and a copy of ``supply_ok`` delayed by
   200 kΩ and 1 pF. At DC the copy equals ``supply_ok``, and gmin stepping
   pulls it toward vss, which holds the pulse off. Every operating point of
   the same benches then converged by dynamic gmin stepping, and the figures
   came back (``buffer_loop`` -0.023 mV, ``settling`` 0.630 µs, tt, commit
   f398dba).

Buffer turn-on lifted the clamped output in a brown-out
   With the new amplifier the ladder holds through the 1.20 V dip, so the
   hold runs again as soon as the supply passes its trip on the way back up,
   and the buffer is powered while the supply still rises. At fast the
   buffer then pushed about 120 µA into the 50 Ω clamp for a few hundred ns,
   and ``vout`` rose to 6.94 mV before ``ready`` (``brownout``, fast, the
   ready detector of commit f398dba with the 50 Ω clamp). A switch gate that
   falls slowly, from a weak pull-down, left 6.26 mV, because the buffer's
   supply still rises within 100 ns once the switch conducts. The clamp is
   now four times as wide (12 Ω), and the same case reads 1.74 mV
   (``brownout``, fast, commit f398dba). ``startup_quiet`` at fast went from
   1.59 to 1.12 mV with it.

Feedback bias in power-down
   The 3 µA that feeds the buffer's divider tap until ``ready`` flowed from
   ``held``, which is high whenever ``ready`` is low, so it would also have
   flowed through power-down, a few µA. It now comes from an inverter on the
   buffer's own supply, ``vdd_buf``, which is off while the buffer is asleep.

Buffer supply switch leakage
   The switch (pfet W 100 L 0.15) leaked 9.1 µA at fast with its gate at
   ``vdd`` (operating point, drain at 0 V). Two W 200 L 0.15 in series leaked
   0.31 µA for the same 3 mV drop at 95 µA, and one W 200 L 0.3 leaks 65 pA
   with a drop of 2.87 mV at tt. That is the new switch.

Power-down current at fast
   Twenty microseconds after ``enable`` falls the supply current is 0.017 µA
   at tt, 0.005 µA at slow and 3.7 µA at fast (``shutdown``, commit
   e60a2ac). At fast it is subthreshold leakage of the minimum-length logic
   at 105 °C, spread over the steering drivers, the detector's gates and the
   enable input. In an operating point with ``enable`` low at fast no device
   carries more than 0.2 µA.

Wake-up time at slow
   ``enable`` rising to ``vout`` within half an LSB takes 37.9 µs at slow,
   against the 40 µs row (``wakeup``, slow, commit e60a2ac). The bias core
   is up within 5 µs, but ``vbp`` leaves ``vdd`` only 11 µs after ``enable``
   rises, because the amplifier's first-stage output, held at ``vss`` in
   power-down, must first climb through the Miller capacitor to where the
   output nfet conducts. ``vbp`` then slews down at 0.12 V/µs and the ladder
   settles at 22.6 µs. The timer takes about 9 µs and the release of the first
   code about 7 µs, most of it the shunt's gate running down from 1.62 V to
   its threshold. The 20 µs stretch row is missed at every corner (23.2 µs at
   fast).

Bench times
   On one thread, with other runs beside them: ``shutdown`` 1.1 to 1.6
   minutes a corner, ``wakeup`` 3.1 to 3.9 minutes, ``brownout`` 2.6 to 2.9
   minutes, and ``startup`` 4.5 to 5.5 minutes for each ``vref``. The wake-up
   bench holds its time step to 200 ns. At tt a 50 ns step read 28.12 µs and
   0.125 % against 27.96 µs and 0.125 %, and took 5.1 minutes against 3.1
   (commit e60a2ac, with other runs beside them). The new rows add about 55
   minutes of processor time to the sign-off, most of it the
   six ``startup`` runs at the ends of the ``vref`` range.

Steering cell
-------------

Drain node pulled down by the slow pull-up
   A single long pfet as the weak pull-up coupled the input edge through its
   gate capacitance, drove the gate it should raise slowly to -0.5 V and dragged
   the source's drain down by 200 to 250 mV through the switch. The pull-up is
   now a small switching pfet with an always-on long pfet on the gate side.

Source array layout
-------------------

Generator cells placed by their corner
   ``getcell`` puts a cell's bounding box, not its origin, at the cursor, so the
   unit cell landed 0.07 µm low (its lowest shape is the cascode's n-well) and
   the mid bar came within 0.135 µm of the vbc line in every cell. The cells are
   now placed with ``child 0 0``. The device generators place their box the
   same way, which the script allows for.

Dummies with their gates on the row lines
   LVS drops a dummy only when every terminal sits on one net. With its gates
   on vbp and vbc, the ring of 70 dummies and the spare added 5 pF to the gate
   line and two unmatched devices. The ring's gates now go to vdd and the row
   lines reach the straps in metal2 over the dummy columns. The spare beside
   s18 sits inside a row, so it keeps its gates on the lines and appears in the
   schematic.

Latch-up spacing
   With taps only in the ring, 952 p-diffusions lay more than 15 µm from an
   n-tap (LU.3). Every unit cell now carries a small n-tap beside its cascode,
   so every unit sees the same surroundings.

Reference column coupled to its neighbours
   On the first drawn array the nominal linearity at the slow corner read
   0.17 LSB of DNL against 0.0001 LSB on the schematic, with s18 worth
   0.95 units. The reference column's track lay beside s18's in every column
   and beside s0's across the cell edge, 125 fF and 81 fF in all, so every
   switching of those sources kicked the reference loop, which recovers with a
   time constant near its 0.33 MHz crossover and had not settled by the end of
   the 0.6 µs hold. Moving the 20 fF between vbp and the output tracks to vdd in
   the extracted netlist changed nothing. With vdd shields on both sides of the
   reference column's track and bus the coupling fell to 1.5 fF and the DNL to
   0.003 LSB (``linearity``, slow, no mismatch, extracted array).

Test-mode reading of the one-unit source not settled
   With the drawn array each output carries about 0.5 pF of track and bus,
   which the one-unit source s18 charges through its switch's 5 µS. At tt the
   test-pin current was still rising 1.6 nA in the last 45 ns of the 0.3 µs
   hold and read 0.76 % off (``testmode``, tt), and at the crossed corners up to
   3.2 %. The holds are now 1.2 µs, and the error is 0.014 % at the slow corner
   and under 0.2 % at every crossing.

Output buffer layout
--------------------

``layout/buffer_amp.tcl`` draws the buffer amplifier in eight rows, pfets above
nfets, with a routing channel of one metal3 trunk a net on the left. Each row
carries its nets in metal2 tracks over the diffusion and picks up its gates
above the row, so no wire crosses another on the same layer. The input pair and
the mirror are four units a side in the order ABBA BAAB with a dummy at each
end, the sinks and both cascode pairs are ABBA, and the pair sits in its own
n-well tied to ``tail``. The output pfet (6 fingers of W 48) and the output
nfet (one finger of W 160) each have a row of their own, the pfet at the top
and the nfet at the bottom, with a tap on either side of the diffusion for the
latch-up rules. The 2.45 pF Miller capacitor is two MIM units of 24.5 by 25 µm
over the pfet rows (the kit's MIM stops at 30 µm a side), and the nulling
resistor lies under the lowest row. The block is 94 by 288 µm, most of the
height being the output nfet's one finger. Its own configuration,
``signoff/buffer_amp.toml``, passes DRC in KLayout's deck and Magic's full
rules, LVS (23 devices, 6 ports), extraction (1821 fF of wiring) and its
planted fault, and the phase margin on the block alone is 78.9, 81.7 and
75.5° at tt, slow and fast (``signoff run signoff/buffer_amp.toml``,
``buffer_alone``, commit d862cf0). With the earlier 48 and 32 fingers of W 6
and W 5 the block was 96 by 81 µm, with 1031 fF of wiring and 81.0, 83.8 and
77.8° (commit 8496cbf). Most of the added wiring lies between ``vdd`` and
``vss``, while ``out`` gained 79 fF and ``zero`` 35 fF.

Output nfet shorted to its gate line
   The first extraction reported ``vss`` and ``out`` shorted. Tcl halved the
   integer width 5 of the output nfet's fingers to 2, so the gate bars were drawn
   0.5 µm low, over the drain and source contacts, and tied ``out``, ``stage1``
   and ``vss`` together. Every width and length is now halved in floating point.

Stale cell loaded in place of the new one
   With a ``buffer_amp.mag`` left from the previous build in the folder,
   ``load buffer_amp -force`` read it back with its generator cells missing,
   and the GDS was written incomplete. The layout rule deletes the block's
   files before Magic runs, and no longer wipes the folder, so the two blocks'
   layouts build side by side.

Miller capacitor drawn 75 µm away
   Unlike the MOS generators, the MIM generator does not put its box's lower
   left at the cursor, so the capacitor landed below the block and both its
   plates were left unconnected (LVS). Every generated cell is now moved into
   place from its own box after it is drawn.

Diode drains left floating
   The gate bars first spanned the poly contacts only, which stop short of the
   outer contact columns, so the drain links of the diode-connected devices
   ended in air and ``vbp``, ``vbpc`` and ``vbnc`` lost their diodes (LVS).
   The bars now run over the end columns.

What the extraction moved
   The table compares the benches with the buffer extracted against the same
   commit with the buffer's schematic (the ``layout`` key of ``buffer_amp``
   taken out of a copy of ``signoff/krisetdac.toml``, the source array
   extracted in both), without mismatch, at commit 9ef1a33. The schematic no
   longer carries the estimated wire loads, which the extraction replaces.

   ====================  ===============  ======  =========  =========  =========
   Figure                Bench            Corner  Schematic  Extracted  Redrawn
   ====================  ===============  ======  =========  =========  =========
   ``pm_deg``            ``buffer_loop``  tt      81.94°     80.81°     78.71°
   ``pm_deg``            ``buffer_loop``  fast    79.14°     78.11°     75.91°
   ``crossover255_mhz``  ``buffer_loop``  tt      1.547      1.513      1.472
   ``loop_gain16_db``    ``buffer_loop``  tt      76.13      74.22      74.81
   ``code16_error_mv``   ``buffer_loop``  fast    -0.079     -0.098     -0.102
   ``settle_us``         ``settling``     tt      0.634      0.647      0.619
   ``settle_us``         ``settling``     slow    0.714      0.723      0.697
   ``settle_fall_us``    ``settling``     tt      0.917      0.930      0.898
   ``overshoot_mv``      ``settling``     slow    0.0000003  0          0.0000004
   ``overshoot_mv``      ``settling``     tt      0          0          0
   ``offset_mv``         ``linearity``    tt      -0.028     -0.033     -0.038
   ``offset_mv``         ``linearity``    slow    0.025      0.029      0.025
   ``offset_mv``         ``linearity``    fast    -0.086     -0.103     -0.110
   ``buffer_fit_mv``     ``linearity``    tt      0.122      0.138      0.115
   ``buffer_fit_mv``     ``linearity``    slow    0.055      0.060      0.046
   ``buffer_fit_mv``     ``linearity``    fast    0.216      0.247      0.215
   ====================  ===============  ======  =========  =========  =========

   The extracted buffer costs about 1° of phase margin at 20 pF and moves the
   crossover down by 2 to 3 %. Its code-16 loop gain falls by 1.3 to 1.9 dB, which
   moves the code-16 error by 5 to 20 µV. Settling moves by 13 ns at most and
   neither step overshoots. The offset and ``buffer_fit`` move by 17 µV and
   31 µV at most, at the fast corner, against limits of ±20 mV and 1 mV. The
   runs are ``signoff sim`` with ``--out build/compare/...``, one bench and
   corner each, ``--samples 0`` for ``linearity``.

   The last column has the layout with the output stage redrawn (6 pfet
   fingers of W 48, one nfet finger of W 160), run the same way at commit
   d862cf0. That commit also carries the merges since 9ef1a33, so this column
   differs from the others by more than the layout. Every figure stays well
   inside its limit. On the block alone the redrawn output stage costs about
   2° of phase margin (``buffer_alone``, commits 8496cbf and d862cf0).

   With ``--schematic``, which puts the source array on its schematic as
   well, the buffer's figures agree with the schematic column above within
   0.001° of phase margin, 0.7 ns of settling, 1.3 µV of offset and 0.6 µV of
   ``buffer_fit``, so the array's extraction does not enter this comparison.
   That run's ``drain_excursion_mv`` reads 188 and 298 mV at tt and slow,
   over its 150 mV limit, against 57 and 60 mV with the drawn array.

Slower operating point at the slow corner
   With the buffer extracted, ``settling`` at slow took 178 s against 76 s
   with its schematic, each run alone (commit a8492f4). The same decks rerun by
   hand with ``rusage`` show where: the operating point took 6,486 Newton
   iterations against 1,741, while the transient took 1,547 against 1,565
   iterations at the same 700 time points. The extracted buffer has 151
   devices, one a finger, against the schematic's 24, and adds 640 equations
   (9,488 against 8,848). At tt the same bench took 77 against 67 s. The
   next entry has the cause and the fix.

Operating point fell back to a transient op at the slow corner
   With the output pfet and nfet drawn as 48 and 32 fingers, the DAC's
   operating point at the slow corner failed dynamic gmin stepping, true gmin
   stepping and source stepping, and ngspice fell back to a transient
   operating point (``settling`` and all four analyses of ``buffer_loop``,
   slow, commit 9e831aa). That point is not settled. In ``buffer_loop``
   ``code16_error_mv`` read -18.6 mV against its ±1 mV limit, and ``settling``
   took 148 s. The same kind of point taken by hand (6 and 4 fingers, below)
   had ``out`` at 19.9 mV and ``zero`` at 14.7 mV, so the Miller capacitor was
   still charging and the output had not reached its 37.5 mV.

   The extraction gives every finger as its own device on ``out``. Redrawn as
   6 fingers of W 48 and 4 of W 40 (commit f83a2bf), the operating point still
   fell back the same way. We then replaced the output devices in the
   extracted ``settling`` deck at slow by equal fingers of the same total
   width and ran its operating point alone. Dynamic gmin stepping converged
   with 1 pfet and 1 nfet finger, 6 and 1, and 1 and 4, and failed with 2 and
   2, 6 and 2, 6 and 3, and 6 and 4. So the count alone is not the cause. In
   that deck the operating point converged whenever one of the two output
   devices was a single instance, and we have not found out why.

   The output nfet is now one finger of W 160 and the pfet keeps its 6
   fingers of W 48 (commit d862cf0). With it the operating point converges by
   dynamic gmin stepping in ``settling`` and ``linearity`` at every corner and
   in ``buffer_loop`` at tt and fast. The two code-255 analyses of
   ``buffer_loop`` at slow still fall back to a transient op, but their point
   has settled (``code255_error_mv`` 0.038 mV). Each run is
   ``signoff sim signoff/krisetdac.toml BENCH --corner CORNER`` with its own
   ``--out`` folder, and ``--samples 0`` for ``linearity``.

   The table lists how each operating point was reached. A ``buffer_loop``
   run solves four of them, two at code 16 and two at code 255. Run times are
   wall time with another run beside it, so they only show the trend.

   ===============  ======  =======  =================================  ========
   Bench            Corner  Commit   Operating point                    Run time
   ===============  ======  =======  =================================  ========
   ``settling``     slow    9e831aa  transient op                       148 s
   ``buffer_loop``  slow    9e831aa  transient op, all four             291 s
   ``settling``     slow    f83a2bf  transient op                       130 s
   ``buffer_loop``  slow    f83a2bf  transient op, all four             382 s
   ``settling``     slow    d862cf0  dynamic gmin stepping              49 s
   ``settling``     tt      d862cf0  dynamic gmin stepping              37 s
   ``settling``     fast    d862cf0  dynamic gmin stepping              33 s
   ``buffer_loop``  slow    d862cf0  gmin at code 16, transient op      205 s
                                     at code 255
   ``buffer_loop``  tt      d862cf0  dynamic gmin stepping, all four    52 s
   ``buffer_loop``  fast    d862cf0  dynamic gmin stepping, all four    49 s
   ``linearity``    slow    d862cf0  dynamic gmin stepping              222 s
   ``linearity``    tt      d862cf0  dynamic gmin stepping              228 s
   ``linearity``    fast    d862cf0  dynamic gmin stepping              261 s
   ``settling``     slow    b5b0d85  dynamic gmin stepping              64 s
   ``buffer_loop``  slow    b5b0d85  dynamic gmin stepping, all four    108 s
   ===============  ======  =======  =================================  ========

   At commit d862cf0 ``code16_error_mv`` at slow reads 0.040 mV and every row
   of the three benches is met. The ``buffer_loop`` run at 9e831aa took that
   commit's buffer layout and schematic, the only files changed since, into a
   later tree. By hand, the code-255 operating point of ``buffer_loop`` at slow
   converged by dynamic gmin stepping with both output devices as one instance
   each and failed with the drawn 6 and 1. We drew the pfet as one finger of
   W 288 as well (commit b5b0d85, DRC and LVS clean). All four operating
   points of ``buffer_loop`` at slow then converged by dynamic gmin stepping,
   with ``code255_error_mv`` at 0.037 mV and ``pm_deg`` at 79.8°, but the
   block grew to 94 by 528 µm (49,875 against 27,204 µm²). That commit is
   reverted, and the choice between the area and the one fallback is left to
   the floorplan.

Testbenches
-----------

Checked in the review of the first circuit
   ``linearity`` at reltol 1e-4 gives the same INL, DNL and offset to the
   printed digits, every reading is taken after its node has settled, and every
   device is saturated at code 255 at slow and fast. Nothing was changed for
   these.

DC sweeps restart every point cold
   The sign-off's ngspice start-up file selects HSPICE compatibility, under
   which ngspice solves each point of a ``.dc`` sweep from scratch rather than
   from the previous point, so the whole DAC paid for gmin stepping at every
   code (4 to 8 s each, half an hour a sweep). Without that mode the sweep still
   failed to follow a code change from the last solution. Every sweep of codes,
   trim codes or test steps is therefore a stepped transient, one value a hold,
   read at the end of each hold (``staircase*`` in ``benches/stimulus.spice``).

Point-to-point ringing of the test-pin current
   With the trapezoidal rule the current into the test pin, a capacitive node
   held by an ideal source, alternated by ±170 nA between time points after
   each step and read 5 % high. The benches integrate with Gear.

Code 16 read while the buffer recovers
   With the codes rising, the buffer spent the codes under 16 in the region
   where its output stage has little gain, lagged the staircase by up to 12 mV
   there, and was still catching up at code 16. A sample with -7.8 mV of buffer
   offset at the fast corner then read 1.6 mV off the buffer's best-fit line at
   code 16, against the 1 mV budget. The linearity and gain sweeps now step the
   code down from 255, so every code from 16 up is reached from above.

Nested functions in source parameters
   ngspice did not expand a ``.func`` that calls another inside a PWL
   parameter. The stimulus generator writes the expressions out in full.

Solver
   The benches solve with KLU beside Gear integration. The review measured the
   same ``linearity`` figures to every printed digit in 60 % of Sparse's time.

A mirrored driver leaves the drains almost still
   The drain-excursion row was meant to catch the planted mirrored-driver fault
   as well, but the fault moves the drains only 36 mV at tt and 26 mV at slow
   (``settling`` on a patched copy) while its gates cross at 1.2 to 1.3 V. Its
   slow edge leaves both switches off for about 1 ns, in which 16 units charge
   the drain's 90 fF by about 35 mV. The crossing row catches it.

An analog clock filled the whole-circuit run with time points
   The whole-circuit bench drove the logic's 20 MHz clock from a pulse source,
   whose every edge is a breakpoint after which ngspice cuts the step to a tenth
   and grows it back. The clock cost about 29 time points a period and nine
   tenths of the run (583 s at tt). It reaches only the logic in Icarus, so it
   now comes from an event-domain oscillator (``d_osc``), which adds no analog
   time points. Every settled level of the sequence agrees with the
   pulse-clocked run within 4.1 µV at tt, slow and fast.

The gain sweep stalled after the ready detector went in
   In the first clean-clone sign-off with the detector every ``gain`` run was
   still in its sweep after 17 to 28 minutes, against 202 s before, and never
   wrote it out. The time step stayed near 5 ps from the first code step on:
   0.3 µs of sweep took 90 s at tt. Run by itself with one source of the deck
   exchanged at a time, the sweep ran its first 1.5 µs in 20 to 21 s once the
   test pin was forced by a plain voltage source instead of a B source on the
   step index behind a 0 V source; exchanging the reference-step drive alone
   changed nothing. Why the detector brought this on was not found. The bench
   now forces the pin with a PWL source on the same time scale as the index,
   and a gain run takes about 4 minutes at tt (three side by side).

A code change costs about 100 Newton iterations
   In the stepped transients a quiet time point takes two iterations and a code
   change about 100, spread over some 20 accepted and 4 rejected points while
   the drivers and switches move. The changes are 80 % of a linearity sweep, so
   the hold and the step limit buy little. Every figure of the linearity and
   test-mode benches is read after the switching has settled, so those two
   decks run with ``trtol=20``, 5 ns edges and, for linearity, a 100 ns step
   limit, which saves 42 % of the linearity iterations. A longer step limit
   moves the buffered output (600 ns shifted the offset by 0.1 mV). Linearity,
   gain and model later went to ``trtol=40`` (see the time table below).

Device bypass froze the operating point and the settling tails
   With ``bypass=1`` the operating point of ``linearity`` at slow, sample 4,
   came out with the load node at 1.5 V, and the INL read 290 LSB. With the
   operating point set right by nodesets, the transient still moved the held
   levels by up to 0.33 mV at the load node over 16 codes (tt, sample 1). A
   bypassed transistor keeps its last currents and charges until its voltages
   move by reltol, which stalls the slow tails that every reading waits out.
   Bypass is not used.

Longer step limits move the figures
   A 200 ns step limit in ``linearity`` took 3.5 % fewer iterations but moved
   INL by 0.0046 LSB and the offset by 0.04 mV (slow, sample 4). In
   ``startup``, 20 ns for the fast ramp and 500 ns for the slow one took 37 %
   fewer iterations, but moved ``vout_early_mv`` by -0.048 mV at fast and the
   slow ramp's peak by +0.12 to +0.14 % at slow and fast. Both benches keep
   their limits.

Nodesets help only at the point they were taken from
   Nodesets on 15 nodes (the reference loop's ``ib_amp``, ``vbp`` and ``ref``
   and the buffer's inner nodes), taken from an operating point of the same
   bench and corner, let the operating point converge in 30 to 65 iterations
   instead of 1,400 to 1,700. Taken from another corner, or from a bench at
   another code, they sent ngspice back to gmin stepping, once with 2,018
   iterations where about 1,400 are usual, and any circuit change would make
   them stale without a sign. They are not used.

Source stepping finds the operating points sooner
   With ``gminsteps=0`` ngspice goes straight to source stepping, which found
   the linearity operating points in 1,049, 1,383 and 555 iterations against
   1,412, 1,706 and 1,231 with gmin stepping (tt, slow, fast), the same to 1 mV
   on high-impedance nodes and to 0.1 µV at the load node and the output. It
   leaves no gmin stepping to fall back on, though, and the model bench's
   operating point at slow already needs both, so gmin stepping stays first.

A staircase without breakpoints, and a shared decoder
   A B source of time in place of the PWL staircase left the time step to the
   truncation error alone: 16 codes took three times the iterations and read
   1.2 mV off. Computing the code's whole part and the switching share once, in
   two B sources that the 19 enables read, took 23 % more iterations and moved
   the held levels by 0.14 mV, because Newton sees those two nodes one
   iteration late. The 19 decoder B sources cost about 5 % of the load time (a
   second decoder on the same code added 0.63 s to 13.5 s). The stimulus stays
   as it was.

Options that change nothing here
   ``itl4`` from 5 to 40, ``abstol=1e-10``, ``minbreak`` from 1 to 4 ns, and
   ``option bypass=1`` given between ``stop`` and ``resume`` left every count
   and held level of a 16-code linearity run as it was.

The buffered output near code 16 is read before it settles
   Near the bottom of the range the buffer settles slowly after a small falling
   step. At code 16 the output still falls 167 µV in the last 200 ns of the
   0.6 µs hold (``linearity``, tt), so ``code16_error_mv`` (0.124 mV) and
   ``buffer_fit_mv`` (0.132 mV) each carry about 0.14 mV of lag, while the DC
   error at code 16 is -0.019 mV (``buffer_loop``, tt). A 0.4 µs hold raised
   the two to 0.38 and 0.34 mV, so the hold stays at 0.6 µs.

Code 16 after reset read while the buffer climbs
   After reset every source is at the dump and the output sits near 1 mV, where
   the output stage has almost no gain. With the slower first stage of the slew
   fix the output reaches half an LSB of code 16 only 4.2 µs after the change
   and 0.01 LSB after 5.1 µs (``whole``, tt), so the 3 µs first hold failed the
   whole-circuit rows at every corner (12.4, 2.6 and 13.5 LSB at tt, slow and
   fast). The first code is now held 10 µs, which gives 0.079, 0.091 and
   0.085 LSB.

Model
-----

Parameters and sweep from one die
   The kit draws mismatch per device instance in the order in which the netlist
   is expanded, so block decks would model a different die from the one the
   transistors are swept on (review finding R21). The ``model`` bench therefore
   runs one ngspice through its shared library on the whole DAC. It first reads
   each source alone at the test pin at 0.3 V and at 0 V, which gives that
   source's current and output conductance, then the load node and the buffered
   output at codes 255, 64, 8 and 0 in normal mode, which give the load
   resistance, the buffer's gain and offset and its shortfall below code 16.
   The same transient then steps every code at the load node.

A sweep straight after the readings remembered them
   Run in the same transient as the readings and started right after them, the
   sweep read codes 10 to 20 up to 0.01 LSB away from a sweep started from its
   own operating point (fast, sample 4). The drains of the binary sources, which
   the readings switched to the test pin and back, still drift by about 1 mV
   over 10 µs at fast. With 25 µs at code 0 first the difference fell to
   0.001 LSB, so the sweep starts 30 µs after the readings (``SETTLE_US``).

The first sweep left source s0 in test mode
   The index that selects the source under test was frozen at its first value
   through the sweep, and that value selected s0, so s0 was steered to the load
   and to the test pin at once. The transistors' INL read 5.8 LSB at tt. The
   readings now start with a quiet step at index -1, which selects no source.

A jump of many codes through the sweep decoder
   The decoder follows the code voltage, so the step from code 0 to 255 at the
   start of the sweep ran every code in between through the enables within one
   20 ns edge. With the planted load fault in the circuit the run stopped on
   "timestep too small" at that step. The sweep now climbs one code at a time
   from the operating point at code 0, and the four buffer codes of the readings
   drive the enables directly, each in one edge.

Test-pin readings of the small sources
   With 0.6 µs for every source the binary sources read 0.06 to 0.27 % low and
   their conductances came out negative (-2 to -7 nS) at tt, because a one-,
   two- or four-unit source charges its drain's share of the drawn array's
   capacitance slowly. With 1.2 µs for s15 to s18, the test-mode bench's hold,
   they still read negative, -0.3 to -2.9 nS over the tt samples of run E. The
   second reading was the cause: the pin stepped from 0.3 V to 0 V under the
   connected source, which dipped its drain, and 0.4 µs later s16 was still
   recovering at 0.1 % low. The bench now reads all 19 sources at 0.3 V, moves
   the pin to 0 V while every source is at the dump, and reads them all again,
   each switched in from the dump with its full hold. At tt without mismatch
   every source then reads 0.017 to 0.038 nS, positive, and the binary sources'
   errors fell from -0.1 % to under 0.02 % (``model``, tt).

Short holds at the load node miss the binary sources' tails
   With 0.2 µs a code, the model's INL differed from the transistors' by 0.04
   to 0.10 LSB over the first ten mismatch samples at tt and slow, in a pattern
   that repeats every 16 codes. The codes where s17 turns on read up to 0.1 LSB
   low, because the load node was still settling 0.18 µs after the edge. The
   model's own INL agreed better with the linearity bench, which holds each code
   0.6 µs (slow, sample 4: 0.378 LSB in the model, 0.384 in ``linearity``,
   0.418 in the model bench's 0.2 µs sweep). The sweep now holds each code
   0.5 µs, and the difference fell to 0.007 to 0.016 LSB over the fifteen
   samples of the row (run E, at commit bf82319; slow, sample 4 reads 0.376 LSB
   in the transistors), and to 0.008 to 0.015 LSB once the test-pin readings
   above were repaired (run G, at commit b18e326). A run
   took about 4 minutes either way, because the code changes and not the holds
   set the sweep's time.

Output conductance
   Every source reads 0.017 to 0.038 nS at tt without mismatch, about the same
   for one unit as for sixteen, so the cascode and the saturated switch leave
   the source's output resistance near 30 GΩ or more whatever its size. That
   bends the INL by under 0.001 LSB, so the conductance is carried in the model
   but does not limit its agreement.

The model bench gives the gain error on the mismatch samples
   ``gain_mismatch`` and ``model_inl`` simulate the same fifteen dies, so the
   model bench now serves both. It first takes the gain bench's test-mode
   readings at 1.80 V and 27 °C with the same deck lines and the same trim
   computation, then moves to the corner with that trim code through
   ``alterparam`` and ``reset``, as the gain bench does. There it takes its own
   readings, holds code 255 for 30 µs and steps the code down to 0, one code
   every 0.5 µs, reading the load node and the buffered output. The sweep's
   decoder is unpowered through the readings, and its supply rises at their
   end with the code already at 255, so no code in between is run through the
   enables. The model's INL
   comparison does not depend on the full scale, so the trim code leaves it
   alone. The gain error is the best-fit slope of the buffered output over
   codes 16 to 255, each reached from above, computed by the gain bench's own
   function. ``gain_error`` and ``gain_reference_offset`` stay on the gain
   bench.

   We compared the merged bench (commit eaa51ac) with the separate ``gain`` and
   ``model`` benches (commit 270016c) on the same dies, each run with the
   sign-off's header for the corner and sample and the drawn array extracted.
   The merged runs at tt came from ``signoff sim`` at tt with two samples, the
   others from a script that assembles the same header and netlist and adds
   ngspice's ``rusage``.

   .. list-table::
      :header-rows: 1

      * - Die
        - ``inl_error_lsb``, separate
        - Merged
        - Gain error, separate
        - Merged
        - Trim code, separate and merged
      * - tt, sample 1
        - 0.00805
        - 0.00748
        - -3.04 % (see below)
        - 0.192 %
        - 14, 14
      * - tt, sample 2
        - stopped after 22 minutes
        - 0.00654
        - stopped after 20 minutes
        - -0.044 %
        - not read, 19
      * - slow, sample 1
        - 0.00703
        - 0.00907
        - 0.334 %
        - 0.351 %
        - 14, 14
      * - fast, sample 4
        - 0.00954
        - 0.00962
        - -0.006 %
        - 0.065 %
        - 14, 14

   The model figures agree within 0.0021 LSB. The merged run differs from the
   separate one in the order of its codes, in its trim code and in the
   readings that go before its sweep, and we did not separate their shares.
   Every trim code read by both is the same. The worst gain sample of the last full
   sign-off (tt, sample 1, 0.230 % in run G) is among the dies above.

   The gain errors differ by up to 0.071 % (fast, sample 4), for two reasons.
   The gain bench holds each code 0.3 µs and the merged bench 0.5 µs, and the
   gain bench reads its first code 0.3 µs after the sweep's operating point,
   which failed at tt, sample 1, and fast, sample 4 (next entry). A copy of the
   gain bench with 0.5 µs holds and 30 µs at code 255 first read 0.192088 % at
   tt, sample 1, against 0.192087 % merged, and 0.0708 % at fast, sample 4,
   against 0.0650 %. With 0.3 µs holds and the same 30 µs the copy read 0.163 %
   at tt, sample 1, so the short hold alone reads the gain 0.029 % low there.
   At fast, sample 4, the separate bench's slope over codes 16 to 240, which
   leaves out the late start, is 0.015 % against 0.067 % for the copy with
   0.5 µs holds. The 0.5 µs hold is the one closer to settled, so the merged
   bench keeps it. The rows left on the gain bench keep their 0.3 µs hold.

The gain bench's sweep read a failed operating point
   At tt, sample 1, the operating point of the gain bench's sweep failed gmin
   and source stepping and fell back to a transient operating point, which left
   the output at 0.118 V with code 255 applied. The sweep reads its first code
   0.3 µs later, so codes 255 to 252 read 400, 217, 79 and 24 mV below the
   line of the lower codes, and the gain error came out -3.04 %, against
   0.192 % in the merged bench. With 30 µs at code 255 before the sweep the
   same die read 0.163 %. At fast, sample 4, the same fallback left codes 255
   to 253 3.5, 1.2 and 0.55 mV low. On the gain bench ``gain_mismatch`` would
   have failed at tt, sample 1. The merged bench's operating points on these
   dies converged (source stepping at tt, gmin stepping at fast), and its sweep
   starts 70 µs after them in any case. The rows that stay on the gain bench
   run without mismatch, and their operating points were not checked here.

The separate benches stalled at tt, sample 2
   The ``gain`` bench's sweep and the separate ``model`` bench's transient were
   still running after 20 and 22 minutes at tt, sample 2, against about 4 and 6
   minutes at sample 1, and were stopped. The merged bench finished the same
   die in 286 s (``signoff sim``, tt, samples 1 and 2 side by side). At slow,
   sample 1, the gain bench's sweep took 69,429 Newton iterations with 287
   rejected time points, against 20,908 and 7 for the whole corner phase of the
   merged bench. The cause was not found.

Logic and its flow
------------------

Test sequencer
   ``test_en`` and ``test_step`` each pass a two-flop synchroniser, and a step
   index from 0 to 19 moves on once for each synchronised rising edge of
   ``test_step``. Steps past the reference step (19) leave the index there, so
   the tester can read the reference step at both test-pin voltages. The two
   synchronisers are cleared by ``rst_n`` itself rather than by the
   synchronised reset, so a ``test_en`` held high through the reset is already
   synchronised when the outputs leave it, and the first outputs after release
   are s0 rather than 100 ns of normal-mode enables. The previous-step flop
   resets high for the same reason: a ``test_step`` already high at release is
   not taken for an edge. The ``logic`` bench gives 0 failures and 0 unknown
   outputs after reset. Beside the planted fault (``test_step`` taken as a
   level, 1452 failures, and 1459 since the ramp cases went in) it also
   caught a dropped synchroniser stage, two swapped binary enables, a missing
   stop at the reference step and an index left set when ``test_en`` falls,
   each applied to a copy of the RTL.

Slow corner of the flow
   The flow's own metrics give only the worst slack over both corners, so a
   hook after the final report runs OpenROAD's ``report_checks`` for each
   corner on the extracted layout and ``flow/run.py`` takes the worst. We first
   used the kit's 100 °C slow Liberty, but at 1.60 V the ss cells are slower
   cold (37.50 ns of setup slack with ``ss_n40C_1v60`` against 37.89 ns with
   ``ss_100C_1v60`` on one layout), so the slow corner is the cold one. The fast
   corner stays ``ff_n40C_1v95``, which leaves less hold slack than the hot one.
   The worst hold path was a removal check from ``reset_sync[1]`` to the ``en``
   registers at the fast corner, which is why the flow keeps a 0.1 ns hold
   margin although the 50 ns clock leaves 37 ns of setup slack.

Test mode through the logic
   The ``sequence`` bench runs the tester's whole test sequence in one transient
   with the RTL in d_cosim driving the transistor-level DAC. The index moves 154
   to 201 ns after a tester edge (two synchroniser flops, then the index and
   ``tst`` flops), so the rising edges are 1.3 µs apart for the 16-unit sources
   and 1.7 µs apart for s15 to s18, which leaves s18 at least 1.47 µs at the
   pin. ngspice also cuts ``trtol`` to 1 once XSPICE devices are present, which
   adds time points even in quiet holds. With the planted logic fault the index
   races ahead on every clock, ngspice rejects time points after Icarus has
   moved on, and the d_cosim shim reports time reversal, which the bench takes
   as a failed run.

DVS ramp
   The logic keeps the applied code ``level`` between ``code`` and the
   decoder. A six-bit wait counter is loaded with 2^(k-1) - 1 when a step is
   taken and counts down to zero, where it rests. At zero the level moves one
   code toward ``code``, or takes it whole with ``ramp`` at 0. Because the
   counter rests at zero, the first step comes at the edge after the target
   changes, and with ``ramp`` at 0 ``en`` keeps its latency of one edge from
   ``code``, so the ``whole`` and ``sequence`` benches run unchanged (``whole``
   at tt gives ``error_lsb`` 0.0706 and ``step_error_lsb`` 0.0088, and
   ``sequence`` 0 wrong steps, at commit 1111589). The counter is loaded from
   ``ramp`` only when a step is taken, so a new setting applies from the step
   after the one in progress. ``en`` and ``ramping`` are both registered from
   the next level, so ``ramping`` falls on the edge of the last step. The
   reference model counts the edges since the last move instead of a
   counter, and the cases run every setting up and down across the major
   carry with the spacing of each step checked, full scale both ways, a
   reversal, a target moved to the level reached, rate changes mid-ramp
   (5 to 1 to 6 to 2, and 4 to 0), test mode and reset mid-ramp with the
   soft-start after each, and 300 random targets and settings. The ``logic``
   bench gives 0 failures and 0 unknowns. On copies of the RTL it caught a
   wait one edge long (13708 failures), ``ramping`` taken from the registered
   level, one edge late (943), the level kept through test mode (3008) and the
   planted fault below (2453).

Flow after the ramp went in
   ``make flow`` at commit 93793be gives 31.06 ns of setup slack at the slow
   corner, 0.0957 ns of hold slack at the fast corner and no routing
   violation (37.83 and 0.132 ns before, in run I). The synthesised block grew
   to 386 cells (3503 µm²). The worst hold is still in the asynchronous group,
   the removal checks of the synchronised reset, which now also clears the
   level, the wait counter and ``ramping``. The worst hold of a clocked path is
   0.1538 ns, also at fast. The slack is positive but under the 0.1 ns hold
   margin that the flow's configuration asks for, so a later change to the
   logic should watch it.

The ramp bench ramped 16 codes
   The first run of the ``ramp`` bench drove the code bus to 128 instead of
   144, because ``code4`` fell with ``code6`` and ``code5`` (144 is
   10010000b). The post found no ramp of 32 codes across code 128 and failed,
   as it should. The slopes of those 16-code ramps read -3.8 % up and -3.2 %
   down (tt), because the output follows the staircase about 85 ns late, with
   a first-order tail, and the fit over the middle 80 % of a 16-code ramp
   starts only 75 ns after the first step. Over 32 codes the same lag costs
   about -0.4 %, and the bench now reads -0.48 % at tt.

The soft-start made the ramp bench slow
   With ``ramp`` at 1 from the reset, the output first climbed from code 0 to
   112, which added 111 code changes at about 100 Newton iterations each, and
   the run at tt took 6 min 33 s for 23 µs. ``ramp`` is now held at 0 until
   the ramps begin, so code 112 is applied at once after the reset, and the
   climb after reset is left to the ``logic`` bench. That run of 21 µs took
   3 min 58 s at each of tt, slow and fast (commit 93793be). The output was
   within 0.1 LSB of code 112 from 1.9 µs at all three corners, because the
   supply is up from the operating point, so the ramps now start at 5 µs and
   the run ends at 12 µs. It takes 3 min 23 s at tt and 3 min 24 s at slow
   (commit 8395944, two runs side by side while other simulations shared the
   machine), with every figure within 0.003 % and 0.001 mV of the longer run.
   A run cut at 12.9 µs, before any ramp, took 2 min 8 s of processor time,
   so most of the cost is the operating point and the first microseconds,
   and the bench stays above the 2 minutes we aimed at. Its three runs add
   190 to 197 s of processor time each to CI, about 10 processor-minutes.

A longer time step stopped the co-simulation
   To get nearer 2 minutes a corner we tried ``xtrtol`` at 20 with a 25 ns
   step limit in place of 7 and 10 ns (``whole`` runs at 20 with 50 ns, but
   its code changes only 22 times). A hand run at tt
   took 3 min 5 s and read figures within 0.012 % and 0.004 mV of the tighter
   run, but its log held four time-reversal errors from the d_cosim shim, and
   the same deck under ``signoff sim`` failed on them at tt and at slow. A
   hand run with ``xtrtol`` at 7 and the 25 ns limit held five such errors and
   saved only 5 % of the processor time, so the step limit is the cause. With
   the larger steps ngspice rejects more time points after Icarus has already
   taken a clock edge, and during a ramp every edge moves the enables. The
   deck is back at 7 and 10 ns, which gave no such error at any corner.

Planted faults
--------------

A narrow buffer output device does not fail a row
   The first candidate for the circuit fault that moves a model figure was the
   buffer's output NMOS drawn at a tenth of its width (W 16 for 160), which
   should raise the output stage's shortfall below code 16. ``buffer_code16``
   read 0.021, 0.068 and -0.013 mV at tt, slow and fast on a patched copy, all
   inside ±1 mV, so that fault would not have been caught and was dropped.

A load string one unit short
   The circuit fault that moves the model is the fourth unit of the load's fifth
   string returned to ``vss``, which leaves that string four units long. The
   model's ``load_ohm`` reads 5998.9 to 6001.6 Ω on the intact circuit (the
   five tt samples of ``model_inl`` in run E) and 5714.2 Ω with the fault
   (``model``, tt, no mismatch), and ``function_tt`` goes from 0.078 LSB to
   6.85 LSB (``whole``, tt). Test mode does not read the load, so the trim
   would leave the output slope 4.8 % low.

The cascode gate line's capacitor returned to vss
   The supply-rejection fault connects the 5 pF capacitor of ``cascode_bias``
   to vss instead of vdd, a slip that leaves every DC figure alone. The
   cascode gates then stand still against the supply above 80 kHz, and
   ``supply_rejection_1m`` falls from 21.4 to 22.0 dB to 17.3 to 18.4 dB over
   the three corners (run H, the clean-clone run at commit d22990d), so the
   row fails at every corner.

The ready detector's divider switch tied on
   The power-down fault ties the gate of the switch at the bottom of the
   supply divider to vdd, so the divider keeps drawing with ``enable`` low.
   ``shutdown_current_tt`` reads 5.72 µA against 0.017 µA intact (run H).

A pair unit's gate drawn to the other input
   The buffer amplifier's layout fault draws the gate of the fourth input pair
   unit, one of the inn side, to the inp line, so the inn side keeps three
   quarters of its width and inp gets the rest. LVS reports one more pfet
   than the schematic and the ``tail`` and folding nets unmatched, so the
   fault is caught by ``lvs`` (``signoff run signoff/buffer_amp.toml``, commits
   8496cbf and d862cf0).

The ramp passes its target
   The logic fault compares the target with the level using ``>=`` instead of
   ``>``, so with ``ramp`` set a level that has reached its target takes one
   more step up when its next step is due and comes back on the following
   edge, and does it again every 2^(k-1) + 1 edges while the target holds.
   The ``logic`` bench reads 2453 failures on a patched copy (``signoff sim
   signoff/krisetdac.toml logic``). With ``ramp`` at 0 nothing changes, so the
   transistor-level benches, which all hold ``ramp`` at 0 except ``ramp``
   itself, would not see it.

Yield record
------------

Spreads from block Monte Carlo runs
   ``make yield`` draws 1000 dies from spreads that block Monte Carlo runs
   measure at tt over seeds 1 to 100: a unit current σ 1.70 % (``unit_cell``,
   3200 units), a 6 kΩ resistor unit σ 0.183 % (``resistor_unit``, 3200 units)
   and the buffer's output offset σ 3.51 mV (``buffer_offset``, 100 seeds).
   Every die meets every limit. The gain error after trim has the thinnest
   margin, σ 0.17 % with its worst die at -0.485 %. Most of that σ is the trim's
   0.5 % quantisation (0.14 %), the ratios that test mode cannot read add
   0.057 %, and about 0.05 % comes from the best-fit slope over codes 16 to 255
   weighting the sources differently from the plain sum of the 19 readings. The
   draw takes the output conductances and the buffer's shortfall as zero, which
   the model bench supports: the conductances move the INL by under 0.01 LSB
   and the shortfall is under 1 µV at code 16.

Bench wall times
----------------

Every bench run is one ngspice process on one thread, so CI's processor time is
the sum over its runs. We timed each bench by running its deck as the sign-off
assembles it (the kit's header for the corner and sample, the drawn array
extracted) with ngspice's ``rusage`` counts added. Before is commit c931808, after
is the head of this work, both at tt and sample 1 where the bench has samples, and
each pair but ``whole``'s ran side by side. The machine had a load average of 3 to 6 on 8 cores
from other jobs and up to three of these runs, which moves the processor time of a
run by about 15 %. The Newton iterations do not depend on load.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs in CI
     - Processor s a run, before
     - After
     - Newton iterations, before
     - After
   * - linearity
     - 30
     - 292
     - 259
     - 22,137
     - 19,396
   * - gain
     - 20
     - 403
     - 254
     - 33,668
     - 19,211
   * - model
     - 15
     - 326
     - 298
     - 27,363
     - 21,907
   * - startup
     - 3
     - 260
     - unchanged
     - 20,881 (slow)
     - unchanged
   * - whole
     - 3
     - 128
     - 99
     - 9,590
     - 6,550
   * - sequence
     - 1
     - 184
     - 114
     - not counted
     - not counted
   * - buffer_loop
     - 3
     - 90
     - 61
     - 8,529
     - 5,282
   * - bias_loop
     - 3
     - 61
     - 36
     - 5,247
     - 3,296
   * - testmode
     - 3
     - 81
     - unchanged
     - 5,986
     - 101 fewer
   * - trim_steps
     - 3
     - 65
     - unchanged
     - 4,400
     - 101 fewer
   * - settling
     - 3
     - 44
     - unchanged
     - 3,230
     - 101 fewer
   * - supply
     - 1
     - 33
     - unchanged
     - 2,320
     - 101 fewer

At the other corners the three sweeps went from 19,533 to 18,872 iterations
(``linearity``, slow, sample 4), 23,433 to 20,749 (fast, sample 1), 31,882 to
18,452 (``gain``, slow, sample 1), 30,848 to 18,803 (fast, sample 1), 28,928 to
24,037 (``model``, slow, sample 1) and 30,579 to 22,527 (fast, sample 4). ``whole``
went from 10,013 to 7,051 at slow and from 8,912 to 6,093 at fast, both counted
before ``noopiter``. ``startup`` took 314 and 316 s at slow and fast.

We estimate the sign-off from these runs: each bench's processor time before,
averaged over the corners measured, times its runs in CI, and after, the part
beyond the 11 s of reading the netlist scaled by the bench's ratio of Newton
iterations. That gives about 400 processor-minutes before and 313 after at this
machine's load, 22 % less, or some 227 on the scale of run G (commit b18e326,
290 processor-minutes, 41 minutes on 8 cores). ``flow``, ``logic``, ``gate_load``,
the source array's DRC, LVS and extraction, and the Python tests were not timed
here. ``linearity`` is now 42 % of the total, ``gain`` 25 % and ``model`` 22 %.

In run I, the clean-clone run of commit 488087d, ``make check`` took 68
minutes and 350 processor-minutes (``/usr/bin/time`` around ``.ci/run``), while
other simulations of ours shared the machine, so each run's wall time below is
longer than its processor time. The shares are each bench's summed wall time,
read from its run folders (first deck to last log), scaled to the measured
total. Run H, the clean-clone run of commit d22990d, took 63 minutes and 349
processor-minutes, and run J, of commit cb3a075 with the same circuits as run I
and the machine otherwise idle, took 52 minutes and 372 processor-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Wall time a run, s
     - Share of processor time, min
   * - linearity
     - 30
     - 382
     - 137
   * - model
     - 15
     - 423
     - 76
   * - startup
     - 9
     - 503
     - 54
   * - gain
     - 5
     - 563
     - 34
   * - wakeup
     - 3
     - 278
     - 10
   * - brownout
     - 3
     - 209
     - 8
   * - whole
     - 3
     - 134
     - 5
   * - testmode, buffer_loop, trim_steps, settling, shutdown, bias_loop, supply_step, supply_rejection, sequence, supply
     - 26
     - 43 to 121
     - 25

In run K, the clean-clone run of commit cb7cf62 with the ramp bench and the
drawn buffer amplifier, ``make check`` took 53 minutes and 374
processor-minutes on an otherwise idle machine. The run folders' wall sums,
which here are close to processor time, were 142 minutes for ``linearity``, 75
for ``model``, 55 for ``startup``, 22 for ``gain``, 11 for ``wakeup``, 10 for
the new ``ramp`` (3 runs of 196 s), 8 for ``brownout``, 6 each for
``buffer_loop`` and the flow, and 29 for the other eleven benches together.
The ramp bench spends about 2 of its 3.3 minutes a run on the operating point
and the first microseconds of the logic through d_cosim. Run J, with the
buffer on its schematic and no ramp bench, took 372 processor-minutes. The two
totals differ by less than the ramp bench's 10 minutes, so whatever the drawn
buffer costs is within the spread of these runs.

The flow's share is about 3 minutes. The planted faults, the source array's
configuration and the Python tests leave no run folders here, so the scaling
folds their time into the shares above. The aim of 200 processor-minutes is missed by about 150. Merging
``gain_mismatch`` into ``model`` saved 15 gain runs, and the speed changes above
cut each sweep, but the new benches added about 60 processor-minutes, of which
the six start-up runs at the ends of the ``vref`` range take 36. The next cuts
would be the steering cell's transistor count, which sets the cost of every
Newton iteration, and a shorter slow ramp in ``startup``.

Where the time goes
   Every run first reads and expands its netlist in 10 to 13 s, of which 7 to 9 s
   is the expansion of some 1,490 transistors with their mismatch parameters
   (264,000 lines). Every operating point then needs dynamic gmin stepping,
   1,100 to 2,300 Newton iterations (12 to 25 s), and 4,700 at slow in the model
   bench, where gmin stepping fails and source stepping finds it. An AC analysis
   solves its own operating point, so the loop benches solved one for each AC
   run and another for their DC readings.

   In the stepped sweeps a code change costs about 70 iterations and its 0.6 µs
   hold about 12 (16 codes held 1.2 µs took 188 iterations more than at
   0.6 µs). The change spends them on about five points across the edge, at some
   nine iterations each, and on about ten points after it, where ngspice restarts
   from a step of 0.07 to 0.15 ns at the breakpoint that ends the edge and doubles
   it up to the 100 ns limit. Loading the device models takes 70 to 75 % of the
   analysis time, KLU's factorisation 10 %, the solution 3 % and the truncation
   error 4 to 5 %. The time of an iteration follows the transistor count: 19 idle
   copies of the steering cell (570 transistors, 3,194 equations) added 50 % to
   the transient of a 16-code linearity run, about 10 µs a transistor and
   iteration. Of the 1,490 transistors, the array holds 685, the steering cells
   570, the trim ladder 138 and the rest of the DAC 97.

   The drawn array makes an iteration about 20 % dearer than the schematic array
   (``linearity``, tt, sample 1: 12.1 against 10.1 ms, 8,514 against 7,813
   equations, 61,079 against 51,065 nonzeros) with about the same number of
   iterations (22,137 against 22,872). Of its 4,044 capacitors, 2,703 are under
   0.1 fF and hold 0.24 % of its capacitance; leaving them out made no difference
   to the time. Its 140 dummy transistors, every terminal on vdd, add 700
   equations and 9 % of the transistors that are evaluated at every iteration,
   but leaving them out saved only 1.5 % of a linearity transient (side by side,
   tt, sample 1). The coupling between its nets costs more: against the schematic
   array, KLU's factorisation takes 42 % longer, the truncation error 81 % and the
   device load 11 %.

   In ``gain`` the readings cost 1,400 to 1,600 iterations of operating point and
   2,700 to 2,900 of transient, the sweep 1,200 to 2,300 and 24,600 to 27,800. In
   ``model`` the readings cost 3,500 to 4,100 and the sweep 16,000 to 24,000, after
   two operating points of 1,100 to 4,700 each.

What was changed
   - ``gain``, ``model`` and ``linearity`` integrate with ``trtol=40`` (``gain``
     had the default 7, the others 20). The gain error after trim moved by 0.004 %
     at most (fast, sample 1), the model's ``inl_error_lsb`` by 0.0008 LSB (fast,
     sample 4), INL by 0.0007 LSB, DNL by 0.0005 LSB, the offset by 0.001 mV and
     ``buffer_fit_mv`` by 0.0018 mV (linearity at tt samples 1 and 2, slow
     samples 1, 4 and 10, fast sample 1). No trim code changed.
   - ``model`` runs its readings and its sweep as one transient, the sweep 30 µs
     after the readings, which spares an operating point and a ``reset``.
   - ``whole`` and ``sequence`` set ``xtrtol=20``: ngspice cut their ``trtol`` to
     1 because of the logic's XSPICE models. ``error_lsb`` moved by 4e-6 LSB and
     the sequence's readings not at all.
   - ``buffer_loop`` and ``bias_loop`` read their DC levels from the operating
     points that their AC runs keep (``keepopinfo``): four operating points instead
     of six, two instead of three, the same figures.
   - The solver skips the plain Newton try of every operating point
     (``noopiter``), which failed in every bench: 101 iterations less each, the
     same operating point to the last digit.

One run a die for the model and the gain on mismatch samples
   With ``gain_mismatch`` on the model bench (commit eaa51ac), the gain bench
   runs 5 times in CI instead of 20, and every model run adds the gain bench's
   readings at 1.80 V and 27 °C, an operating point and a ``reset``. We counted
   the runs of the comparison in the Model section with ngspice's ``rusage``,
   two side by side at a load average of 3 to 5 on 8 cores.

   .. list-table::
      :header-rows: 1

      * - Die
        - ``gain``, Newton iterations
        - Processor s
        - ``model`` alone, iterations
        - Processor s
        - Merged, iterations
        - Processor s
      * - tt, sample 1
        - 26,286
        - 231
        - 32,407
        - 348
        - not counted
        - 252 (wall)
      * - slow, sample 1
        - 76,678
        - 727
        - 24,756
        - 318
        - 26,659
        - 270
      * - fast, sample 4
        - 25,730
        - 319
        - 22,295
        - 283
        - 24,054
        - 253

   The trim readings cost the merged run 2,738 and 5,751 iterations (33 and
   61 s of analysis at fast and slow), and its corner phase took 21,316 and
   20,908 against 22,295 and 24,756 for the whole separate model run. A merged
   run thus costs about what the separate model run did, 8 % more iterations
   at fast and slow and less processor time at this load, which moves a run's
   time by about 15 %. The saving is about the fifteen gain runs of the
   mismatch row: 327, 775 and 349 s a die here, or 85 to 120 processor-minutes
   for the fifteen dies at this load and some 60 to 90 on the scale of run G.
   The high end comes from the gain bench's slow sweep at slow, sample 1, which
   we did not see at the other corners and did not run on the other slow
   samples. The total of the current design in CI was not measured here.
