* krisetdac reference amplifier offset at the trim point and at the corner, one die

vdd vdd 0 {vdd}
vss vss 0 0
vref vref 0 0.6
venabled enabled 0 {vdd}
vdisabled disabled 0 0
* ib_amp from the bias core, 1 uA at tt
iamp ib_amp 0 1u

* the loop as the DAC closes it: the reference column with its cascode, then the ladder to tap 16
xamp vdd vss vref fb vbp ib_amp enabled disabled reference_amp
xunits column vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=8 ad=6.96 as=6.96 pd=48.58 ps=48.58
xcascode ref vss column vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
rtop ref fb 16.6k
rtap fb vss 192k

.control
save v(fb)
op
let offset_corner_mv = 1000 * (v(fb) - 0.6)
* the trim point, on the same die
option temp=27
alter vdd dc=1.8
alter venabled dc=1.8
op
let offset_mv = 1000 * (op2.v(fb) - 0.6)
let drift_mv = op1.offset_corner_mv - offset_mv
print offset_mv drift_mv
.endc
.end
