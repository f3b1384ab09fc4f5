* reference amplifier, folded cascode and pfet output stage, drives the array gates
.subckt reference_amp vdd vss vref fb vbp ib_amp enabled disabled

* vbp must follow vdd above the loop's crossover, because every unit's source sits on vdd.
* The output pfet and the first stage's mirror both hang from vdd, so above the local
* bandwidth the output stage behaves as a diode from vdd and the array's gate capacitance,
* which is mostly to vdd, carries vbp with the supply.

* bias mirror from the core, 1 uA a unit
xpb ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpt tail ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpn vbn ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
xpo vbo ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=32 l=4 ad=9.28 as=9.28 pd=64.58 ps=64.58
xpc vbnc ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* sink and cascode references
xnb vbn vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xno vbo vbo vss vss sky130_fd_pr__nfet_01v8 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, so the folding nodes sit about 0.35 V up and the sinks stay saturated
* Two L 10 halves: a single W 0.42, L 20 nfet left the start-up transient singular at
* its first time point at the slow corner.
xnca vbnc vbnc nc vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xncb nc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* lvt pair, well tied to the tail
* The 195 kohm source resistors cut the pair's gm to about a third, so Cc stays small
* while the 1 uA tail still slews vbp in a few us at start-up.
* four w 0.69 pieces a side
xrs1a tail s1a vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1b s1a s1b vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1c s1b s1c vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1d s1c s1 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2a tail s2a vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2b s2a s2b vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2c s2b s2c vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2d s2c s2 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xm1 fold_ref vref s1 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 fold_fb fb s2 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folding sinks, 1 uA each, long for offset
xsink_ref fold_ref vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsink_fb fold_fb vbn vss vss sky130_fd_pr__nfet_01v8 w=4 l=20 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_ref mirror vbnc fold_ref vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_fb stage1 vbnc fold_fb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* mirror load, lvt, with its diode at the output pfet's Vsg
* The mirror's Vsd mismatch against stage1 is the amplifier's whole systematic offset, and
* its output resistance falls when hot, so any mismatch drifts. At W 16 the diode sat 24 mV
* deeper than the L 1 output pfet and the offset moved -0.36 mV from 27 to 105 C at ff,
* -0.06 % of gain after trim. W 21 brings the two Vsg together at ff, where the mirror's
* output resistance is lowest.
xmir_ref mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58
xmir_fb stage1 mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt w=21 l=4 ad=6.09 as=6.09 pd=42.58 ps=42.58

* output stage, 48 uA
* The pfet runs in weak inversion for its gm, which holds vbp to vdd against the sink and
* the array's coupling to vss above the loop's crossover.
xout vbp stage1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=384 l=1 nf=16 ad=55.68 as=62.64 pd=388.64 ps=437.22
xout_sink vbp sink_gate vss vss sky130_fd_pr__nfet_01v8 w=48 l=4 ad=13.92 as=13.92 pd=96.58 ps=96.58

* sink gate filter, 49 kohm and 10 pF
* The sink's gate is held still against vbp, which reaches it through the sink's own Cgd,
* and against the bias core's supply dependence. Either moves the sink's 48 uA, which the
* output pfet can only take up with vbp off its place. A longer time constant filters
* better at 1 MHz but leaves a slow tail on the ladder at start-up.
xsf vbo sink_gate vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xsfc sink_gate vss sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7

* Miller capacitor, 5.4 pF, and nulling resistor, 23 kohm
* A larger capacitor buys supply rejection near 1 MHz but slows the loop at the test
* reading's reference step, where the ladder runs at half current: with 6 pF that step
* is still 4e-5 off after 4.5 us of its 5 us hold.
xcc cc vbp sky130_fd_pr__cap_mim_m3_1 w=51.96 l=51.96
xrz stage1 cc vss sky130_fd_pr__res_high_po w=0.69 l=47.72

* power-down
xoff_bias ib_amp enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_stage1 stage1 enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_vbp vbp enabled vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xoff_vbn vbn disabled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff_sink sink_gate disabled vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends reference_amp
