* Gain-of-2 feedback divider for the output buffer
.subckt buffer_feedback out fb vss

* 16 matched units a side, 96 kohm each; the gain moves by half the sides' difference,
* sigma 0.5 * sqrt(2) * 0.18 % / sqrt(16) = 0.032 %

* upper string
xtop1 out t1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop2 t1 t2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop3 t2 t3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop4 t3 t4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop5 t4 t5 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop6 t5 t6 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop7 t6 t7 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop8 t7 t8 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop9 t8 t9 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop10 t9 t10 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop11 t10 t11 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop12 t11 t12 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop13 t12 t13 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop14 t13 t14 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop15 t14 t15 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xtop16 t15 fb vss sky130_fd_pr__res_high_po w=2.85 l=51.42

* lower string
xbot1 fb b1 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot2 b1 b2 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot3 b2 b3 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot4 b3 b4 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot5 b4 b5 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot6 b5 b6 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot7 b6 b7 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot8 b7 b8 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot9 b8 b9 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot10 b9 b10 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot11 b10 b11 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot12 b11 b12 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot13 b12 b13 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot14 b13 b14 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot15 b14 b15 vss sky130_fd_pr__res_high_po w=2.85 l=51.42
xbot16 b15 vss vss sky130_fd_pr__res_high_po w=2.85 l=51.42

* wire estimate, 50 um of met1 at 0.2 fF/um
cw_fb fb vss 10f

* feed-forward capacitor, 0.17 pF
* The strings' 0.5 pF of poly would load fb and cost the buffer 8 deg of phase margin at
* its crossover; this capacitor keeps the divider at 2:1 above it.
xcff out fb sky130_fd_pr__cap_mim_m3_1 w=9.2 l=9.2

.ends buffer_feedback
