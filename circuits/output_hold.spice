* power-up hold of the output buffer
.subckt output_hold vdd vss vbp vdd_buf fb load vout asleep ready

* The buffer stays unpowered while asleep, and its output is clamped to vss until ready.
* Powered from the start, its output pfet would couple 5 mV/V of a 1 us supply ramp into
* vout, more than any clamp can hold below the clamp's own threshold. After ready the load
* node is let up slowly, because the buffer overshoots a plain step up from code 0.

* control lines
xrdp held ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xrdn held ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* 0.1 pF, so the clamp's gate rides up with the supply before the inverter can drive it
xrdc vdd held sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* buffer supply switch, a 2.9 mV drop at tt
* L 0.3 and not the minimum: at L 0.15 a switch of the same drop leaks 9.1 uA at fast,
* and at L 0.3 it leaks 65 pA.
xsw vdd_buf asleep vdd vdd sky130_fd_pr__pfet_01v8 w=200 l=0.3 nf=10 ad=29 as=34.8 pd=205.8 ps=247
* drains what leakage there is
xsd vdd_buf asleep vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* output clamp, 12 ohm against 20 pF
* The buffer pushes up to 120 uA into the clamp for a few hundred ns when its supply
* switch closes. At 50 ohm that lifted vout by 6.9 mV at fast in a brown-out, where the
* supply is still rising as the buffer powers.
xclamp vout held vss vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=16 ad=11.6 as=13.05 pd=84.64 ps=95.22

* feedback bias until ready
* About 3 uA flows into the divider tap through 220 kohm and a diode, so the powered
* buffer drives its output low along with the clamp and never winds up against it.
* The string hangs from an inverter on the buffer's own supply, so it draws nothing
* while the buffer is unpowered, which includes power-down.
xfp feed ready vdd_buf vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xfn feed ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* four w 0.69 pieces
xir1 feed ir1 vss sky130_fd_pr__res_high_po w=0.69 l=115.53
xir2 ir1 ir2 vss sky130_fd_pr__res_high_po w=0.69 l=115.53
xir3 ir2 ir3 vss sky130_fd_pr__res_high_po w=0.69 l=115.53
xir4 ir3 idrop vss sky130_fd_pr__res_high_po w=0.69 l=115.53
xidd fb fb idrop vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* load shunt, let go slowly after ready
* Its gate runs down from vdd at 0.2 V/us on one unit current and the load node rises to
* its code in about 1.5 us as the shunt passes its threshold. Long, to keep its leakage
* off the load.
xshunt load lift vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 ad=2.9 as=2.9 pd=20.58 ps=20.58
xlp lift ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 1 pF
xlc lift vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xlu lunit vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xld lunit lunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlm lsink lunit vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xls lift ready lsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends output_hold
