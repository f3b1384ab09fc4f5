* DAC load resistor, 25 matched units as five parallel strings of five
.subckt load_resistor load vss

* unit: w 2.85 l 51.42, 6 kohm at tt with its 115 ohm head, sigma 0.18 % (body
* 2.06 %/sqrt(2.85 * 51.42) = 0.170 % on 98 %, head 6.3 %/sqrt(2.85) = 3.7 % on 2 %)
* 25 units give sigma 0.036 %, the largest of the three terms that test mode cannot read
* (load 0.036, ladder to tap 16 0.032, feedback divider 0.032, 0.058 % in all).

xunit0_0 load s0_1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit0_1 s0_1 s0_2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit0_2 s0_2 s0_3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit0_3 s0_3 s0_4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit0_4 s0_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

xunit1_0 load s1_1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit1_1 s1_1 s1_2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit1_2 s1_2 s1_3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit1_3 s1_3 s1_4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit1_4 s1_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

xunit2_0 load s2_1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit2_1 s2_1 s2_2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit2_2 s2_2 s2_3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit2_3 s2_3 s2_4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit2_4 s2_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

xunit3_0 load s3_1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit3_1 s3_1 s3_2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit3_2 s3_2 s3_3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit3_3 s3_3 s3_4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit3_4 s3_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

xunit4_0 load s4_1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit4_1 s4_1 s4_2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit4_2 s4_2 s4_3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit4_3 s4_3 s4_4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xunit4_4 s4_4 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

.ends load_resistor
