* cascode gate line of the array: vss for DC, carried with vdd above the loop's crossover
.subckt cascode_bias vdd vss vbc asleep

* With vbc at vss, every unit's drain node and the gate line's wiring to vbp move
* against the supply, which the output sees above the reference loop's crossover. The
* capacitor to vdd carries vbc with the supply from about 80 kHz up, while the resistor
* holds it at vss for DC, so the DC state of the array is the same as with vbc on vss.
* eight w 0.69 pieces, 390 kohm
xr1 vbc r1 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr2 r1 r2 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr3 r2 r3 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr4 r3 r4 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr5 r4 r5 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr6 r5 r6 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr7 r6 r7 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xr8 r7 vss vss sky130_fd_pr__res_high_po w=0.69 l=102.54
* 5 pF
xc vdd vbc sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* start-up clamp
* A fast supply ramp would carry vbc up through the capacitor and cut off every cascode
* for several time constants, so vbc is held at vss while the output is asleep.
xclamp vbc asleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends cascode_bias
