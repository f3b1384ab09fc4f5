* enable pin: glitch filter, Schmitt trigger and the two power-down lines
.subckt enable_input vdd vss enable enabled disabled

* glitch filter, about 50 ns
* A low pulse that the filter lets through leaves the Schmitt low for at least the time
* its input needs to climb back across the hysteresis, about 30 ns at tt, which is long
* enough to pull the ready detector's timer all the way back to vdd. Shorter pulses are
* ignored, so the hold is never left half re-armed.
* one w 0.69 piece, about 49 kohm, and 1 pF
xfr enable filtered vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xfc filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* Schmitt trigger, stopped high when enable is low
xsp1 sp filtered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 stopped filtered sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 sp stopped vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 stopped filtered sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 sn filtered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn stopped vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line drivers
xenp enabled stopped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xenn enabled stopped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdip disabled enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdin disabled enabled vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends enable_input
