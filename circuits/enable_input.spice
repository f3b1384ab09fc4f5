* enable pin: glitch filter and the two power-down lines
.subckt enable_input vdd vss enable enabled disabled

* glitch filter, about 50 ns
* No Schmitt trigger: the filter node sags under gmin stepping, and a trigger's hysteresis
* then flipped the power-down lines in a jump that lost the whole DAC's operating point on
* a mismatch sample. A pulse at the filter's edge may re-arm the detector's timer part way,
* which is still a state of the power-up sequence, since asleep trips above ready.
* one w 0.69 piece, about 49 kohm, and 1 pF
xfr enable filtered vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xfc filtered vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* input inverter, stopped high when enable is low
xsp stopped filtered vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn stopped filtered vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* line drivers
xenp enabled stopped vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xenn enabled stopped vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdip disabled enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdin disabled enabled vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends enable_input
