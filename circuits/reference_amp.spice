* reference amplifier, two-stage Miller, drives the array gates
.subckt reference_amp vdd vss vref fb vbp ib_amp enabled disabled

* bias mirror from the core
xpb ib_amp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* tail, 0.3 V left at slow
xpt tail ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* lvt pair, well tied to the tail
* The 195 kohm source resistors cut the pair's gm to about a third, so Cc stays at 5.4 pF
* while the 1 uA tail still slews vbp down in a few us at start-up.
* four w 0.69 pieces a side
xrs1a tail s1a vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1b s1a s1b vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1c s1b s1c vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs1d s1c s1 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2a tail s2a vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2b s2a s2b vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2c s2b s2c vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xrs2d s2c s2 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xm1 d1 vref s1 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58
xm2 out1 fb s2 tail sky130_fd_pr__pfet_01v8_lvt w=40 l=2 ad=11.6 as=11.6 pd=80.58 ps=80.58

* first-stage load
xm3 d1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm4 out1 d1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output stage, 24 uA, 48 times the load mirror so out1 sits at one Vgs
* xm5 stays saturated at vbp = 0.33 V (sf, 1.62 V, -40 C) at the same current density as
* the load mirror, and sinks far more than 24 uA at start-up. Three times the first
* design's 8 uA: its gm sets the pole at vbp against the drawn array's 18.5 pF, and with
* that pole higher the crossover can rise (see Cc).
xm5 vbp out1 vss vss sky130_fd_pr__nfet_01v8 w=96 l=4 ad=27.84 as=27.84 pd=192.6 ps=192.6
xm6 vbp ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=192 l=4 ad=55.68 as=55.68 pd=385.2 ps=385.2

* Miller capacitor, 5.4 pF, and nulling resistor, 23 kohm
* The resistor puts the zero low enough to win back the phase that the ladder's 0.5 pF
* of poly costs near crossover. While the supply ramps, vbp follows it and Cc draws
* Cc dvdd/dt from out1, which the pair gives only with the tap high by that current over
* its Gm: the ladder runs high by the ramp rate over the loop's crossover, 1.27 % at a
* 2 V/ms ramp with 8 pF and the 8 uA output stage (ff, 1.98 V, 105 C, high resistors,
* crossover 0.22 MHz). 5.4 pF with the 24 uA stage gives 0.33 MHz there, 0.87 %, and
* keeps 63 deg or more at every crossed corner (bias_loop).
xcc cc vbp sky130_fd_pr__cap_mim_m3_1 w=51.96 l=51.96
xrz out1 cc vss sky130_fd_pr__res_high_po w=0.69 l=47.72

* power-down, vbp to vdd and the output stage off
* The tail is off already, because the bias core takes ib_amp to vdd.
xov vbp enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoo out1 disabled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends reference_amp
