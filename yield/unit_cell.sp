* krisetdac unit current source: 32 units, each with its cascode, at one gate and drain voltage

vdd vdd 0 {vdd}
* vbp of the bias_loop bench at tt without mismatch, where the reference loop holds 195.3 nA a unit
vbp vbp 0 0.64525

* a unit and its cascode as in the source array, gate of the cascode at vss
.subckt unit_cell vdd vbp drain
xsource inner vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xcascode drain 0 inner vdd sky130_fd_pr__pfet_01v8 w=1.5 l=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends unit_cell

* Each unit is its own instance, because copies made with m share one mismatch draw.
* The drains sit at 0.72 V, the level of s0 at tt and code 128.
xunit0 vdd vbp drain0 unit_cell
vdrain0 drain0 0 0.72
xunit1 vdd vbp drain1 unit_cell
vdrain1 drain1 0 0.72
xunit2 vdd vbp drain2 unit_cell
vdrain2 drain2 0 0.72
xunit3 vdd vbp drain3 unit_cell
vdrain3 drain3 0 0.72
xunit4 vdd vbp drain4 unit_cell
vdrain4 drain4 0 0.72
xunit5 vdd vbp drain5 unit_cell
vdrain5 drain5 0 0.72
xunit6 vdd vbp drain6 unit_cell
vdrain6 drain6 0 0.72
xunit7 vdd vbp drain7 unit_cell
vdrain7 drain7 0 0.72
xunit8 vdd vbp drain8 unit_cell
vdrain8 drain8 0 0.72
xunit9 vdd vbp drain9 unit_cell
vdrain9 drain9 0 0.72
xunit10 vdd vbp drain10 unit_cell
vdrain10 drain10 0 0.72
xunit11 vdd vbp drain11 unit_cell
vdrain11 drain11 0 0.72
xunit12 vdd vbp drain12 unit_cell
vdrain12 drain12 0 0.72
xunit13 vdd vbp drain13 unit_cell
vdrain13 drain13 0 0.72
xunit14 vdd vbp drain14 unit_cell
vdrain14 drain14 0 0.72
xunit15 vdd vbp drain15 unit_cell
vdrain15 drain15 0 0.72
xunit16 vdd vbp drain16 unit_cell
vdrain16 drain16 0 0.72
xunit17 vdd vbp drain17 unit_cell
vdrain17 drain17 0 0.72
xunit18 vdd vbp drain18 unit_cell
vdrain18 drain18 0 0.72
xunit19 vdd vbp drain19 unit_cell
vdrain19 drain19 0 0.72
xunit20 vdd vbp drain20 unit_cell
vdrain20 drain20 0 0.72
xunit21 vdd vbp drain21 unit_cell
vdrain21 drain21 0 0.72
xunit22 vdd vbp drain22 unit_cell
vdrain22 drain22 0 0.72
xunit23 vdd vbp drain23 unit_cell
vdrain23 drain23 0 0.72
xunit24 vdd vbp drain24 unit_cell
vdrain24 drain24 0 0.72
xunit25 vdd vbp drain25 unit_cell
vdrain25 drain25 0 0.72
xunit26 vdd vbp drain26 unit_cell
vdrain26 drain26 0 0.72
xunit27 vdd vbp drain27 unit_cell
vdrain27 drain27 0 0.72
xunit28 vdd vbp drain28 unit_cell
vdrain28 drain28 0 0.72
xunit29 vdd vbp drain29 unit_cell
vdrain29 drain29 0 0.72
xunit30 vdd vbp drain30 unit_cell
vdrain30 drain30 0 0.72
xunit31 vdd vbp drain31 unit_cell
vdrain31 drain31 0 0.72

.control
op
wrdata unit_cell.txt i(vdrain0) i(vdrain1) i(vdrain2) i(vdrain3) i(vdrain4) i(vdrain5) i(vdrain6) i(vdrain7) i(vdrain8) i(vdrain9) i(vdrain10) i(vdrain11) i(vdrain12) i(vdrain13) i(vdrain14) i(vdrain15) i(vdrain16) i(vdrain17) i(vdrain18) i(vdrain19) i(vdrain20) i(vdrain21) i(vdrain22) i(vdrain23) i(vdrain24) i(vdrain25) i(vdrain26) i(vdrain27) i(vdrain28) i(vdrain29) i(vdrain30) i(vdrain31)
.endc
.end
