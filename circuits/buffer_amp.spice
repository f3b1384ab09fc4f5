* Output buffer amplifier, folded-cascode Miller op amp
.subckt buffer_amp vdd vss inp inn out ib_buf

* bias, every current a ratio of ib_buf (3.125 uA)
* ib_buf diode, long to match the folding sinks
xbias_n ib_buf ib_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_pn vbp ib_buf vss vss sky130_fd_pr__nfet_01v8 w=6 l=6 ad=1.74 as=1.74 pd=12.58 ps=12.58
* vbp diode, 0.1 V overdrive so the tail saturates on 0.15 V
xbias_p vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
* vbpc, 1.56 uA into a weak diode
xbias_cpn vbpc ib_buf vss vss sky130_fd_pr__nfet_01v8 w=3 l=6 ad=0.87 as=0.87 pd=6.58 ps=6.58
xbias_cp vbpc vbpc vdd vdd sky130_fd_pr__pfet_01v8 w=0.5 l=2.5 ad=0.145 as=0.145 pd=1.58 ps=1.58
* vbnc, 1.56 uA into a weak diode
xbias_cnp vbnc vbp vdd vdd sky130_fd_pr__pfet_01v8 w=6 l=1 ad=1.74 as=1.74 pd=12.58 ps=12.58
xbias_cn vbnc vbnc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair in its own well
* tail 6.25 uA, which with Cc sets the first stage's slew below the output stage's
xtail tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
* weak inversion keeps Vsg low, 72 um2 each for offset
xpair_n fold_n inn tail tail sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74
xpair_p fold_p inp tail tail sky130_fd_pr__pfet_01v8 w=48 l=1.5 nf=4 ad=6.96 as=10.44 pd=49.16 ps=73.74

* folding sinks and cascodes
* sinks 6.25 uA each, equal to the tail, long for offset
xsink_n fold_n ib_buf vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xsink_p fold_p ib_buf vss vss sky130_fd_pr__nfet_01v8 w=24 l=12 ad=6.96 as=6.96 pd=48.58 ps=48.58
xncas_n mirror vbnc fold_n vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xncas_p stage1 vbnc fold_p vss sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascoded mirror load
* Regular pfets on purpose: an lvt mirror's Vsg (0.34 V at fast) leaves no room for
* its own cascode. Wide and long for offset, with about 0.2 V of Vsd.
xmir_n mir_n mirror vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xmir_p mir_p mirror vdd vdd sky130_fd_pr__pfet_01v8 w=48 l=1.5 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpcas_n mirror vbpc mir_n vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xpcas_p stage1 vbpc mir_p vdd sky130_fd_pr__pfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output stage
* Source of 75 uA. A rising step must be slew-limited by the first stage
* (6.25 uA into Cc) and not by this source into 20 pF, or stage1 falls until
* out_n turns off and the output overshoots while stage1 climbs back.
xout_p out vbp vdd vdd sky130_fd_pr__pfet_01v8 w=288 l=1 nf=6 ad=55.68 as=41.76 pd=386.32 ps=289.74
* wide for gain at 37.5 mV, where it is in triode
xout_n out stage1 vss vss sky130_fd_pr__nfet_01v8 w=160 l=0.5 ad=46.4 as=46.4 pd=320.58 ps=320.58

* Miller compensation
* 10 kohm puts the zero in the left half plane, near 7 MHz
xzero out zero vss sky130_fd_pr__res_high_po w=0.69 l=20.38
* 2.45 pF as two units, the kit's largest MIM being 30 um a side
xcc1 zero stage1 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25
xcc2 zero stage1 sky130_fd_pr__cap_mim_m3_1 w=24.5 l=25

.ends buffer_amp
