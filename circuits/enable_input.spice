* enable pin: glitch filter and the two power-down lines
.subckt enable_input vdd vss enable enabled disabled

* input inverter, stopped high when enable is low
xsp stopped enable vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsn stopped enable vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* glitch filter, about 50 ns
* The filter sits behind the inverter, where its node is at vss while enabled, because
* gmin stepping pulls every node toward vss. In front of it, the node sagged under gmin,
* the power-down lines turned over part way through, and the whole DAC's operating point
* failed on some mismatch samples. No Schmitt trigger, for the same reason. A pulse at the
* filter's edge may re-arm the detector's timer part way, which is still a state of the
* power-up sequence, since asleep trips above ready.
* one w 0.69 piece, about 49 kohm, and 1 pF
xfr stopped idle vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xfc idle vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4

* line drivers
xenp enabled idle vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xenn enabled idle vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdip disabled enabled vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xdin disabled enabled vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends enable_input
