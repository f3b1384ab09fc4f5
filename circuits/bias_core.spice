* constant-gm bias for the reference amplifier
.subckt bias_core vdd vss ib_amp enabled disabled

* pmos mirror
xp1 vn vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2 vp vp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nmos pair, 1:4
xn1 vn vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2 vp vn vr vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 75 kohm, about 1 uA a branch at tt, two pieces of w 0.69
xra vr vmid vss sky130_fd_pr__res_high_po w=0.69 l=78.6
xrb vmid vss vss sky130_fd_pr__res_high_po w=0.69 l=78.6

* output to the amplifier
xn3 ib_amp vn vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58

* start-up, pulls vp down while vn is low
* The pull-up is two long pfets in series, about 0.25 uA at tt once xsd holds kick low,
* and its upper gate turns it off in power-down.
xsu1 kick vss mid vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsu2 mid disabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsd kick vn vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xsk vp kick vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* power-down
* Both mirrors are held off and the start-up is held low, and ib_amp goes to vdd so that
* every mirror on it, here and in the blocks it feeds, is off too.
xop vp enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xon vn disabled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xok kick disabled vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xoi ib_amp enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends bias_core
