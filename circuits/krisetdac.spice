* krisetdac: the twelve leaf blocks joined

* Both feedback loops are brought out at their high-impedance inputs so that the
* loop benches can insert a probe; krisetdac below closes them.
.subckt krisetdac_open vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable fb_tap fb_amp fb_div fb_buf

* power-down
xenable vdd vss enable enabled disabled enable_input

* bias and reference loop
xbias vdd vss ib_amp enabled disabled bias_core
xreference vdd vss vref fb_amp vbp ib_amp enabled disabled reference_amp
xreplica vdd vss vbp ib_buf replica_bias
xladder vdd vss ref fb_tap itest tref trim0 trim1 trim2 trim3 trim4 trim_ladder

* power-up hold: every source stays at the dump until the loop has settled
xready vdd vss vref fb_tap vbp ib_amp asleep ready enabled disabled ready_detector

* current sources and steering
* the cascode gates sit at vss for DC, which keeps unit and cascode saturated at every corner
xcascode vdd vss vbc asleep cascode_bias
xarray vdd vss vbp vbc ref s0 s1 s2 s3 s4 s5 s6 s7 s8 s9 s10 s11 s12 s13 s14 s15 s16 s17 s18 source_array
xsteer0 vdd vss s0 load itest en0 tst0 ready steering units=16
xsteer1 vdd vss s1 load itest en1 tst1 ready steering units=16
xsteer2 vdd vss s2 load itest en2 tst2 ready steering units=16
xsteer3 vdd vss s3 load itest en3 tst3 ready steering units=16
xsteer4 vdd vss s4 load itest en4 tst4 ready steering units=16
xsteer5 vdd vss s5 load itest en5 tst5 ready steering units=16
xsteer6 vdd vss s6 load itest en6 tst6 ready steering units=16
xsteer7 vdd vss s7 load itest en7 tst7 ready steering units=16
xsteer8 vdd vss s8 load itest en8 tst8 ready steering units=16
xsteer9 vdd vss s9 load itest en9 tst9 ready steering units=16
xsteer10 vdd vss s10 load itest en10 tst10 ready steering units=16
xsteer11 vdd vss s11 load itest en11 tst11 ready steering units=16
xsteer12 vdd vss s12 load itest en12 tst12 ready steering units=16
xsteer13 vdd vss s13 load itest en13 tst13 ready steering units=16
xsteer14 vdd vss s14 load itest en14 tst14 ready steering units=16
xsteer15 vdd vss s15 load itest en15 tst15 ready steering units=8
xsteer16 vdd vss s16 load itest en16 tst16 ready steering units=4
xsteer17 vdd vss s17 load itest en17 tst17 ready steering units=2
xsteer18 vdd vss s18 load itest en18 tst18 ready steering units=1
xload load vss load_resistor

* output buffer
* the hold powers it and lets the first code in slowly once ready
xhold vdd vss vbp vdd_buf fb_div load vout asleep ready output_hold
xbuffer vdd_buf vss load fb_buf vout ib_buf buffer_amp
xfeedback vout fb_div vss buffer_feedback

* wire loads between blocks
* load: 19 steering drains along the array edge, 250 um of met2 at 0.12 fF/um
cw_load load vss 30f
* itest: pad route and 19 test switches, 400 um of met3 at 0.1 fF/um
cw_itest itest vss 40f
* vbp: amplifier output to the array's gate grid, 100 um of met2
cw_vbp vbp vss 12f
* ref: array to ladder top, 150 um of met2
cw_ref ref vss 18f
* fb_tap, fb_amp: Kelvin tap to the amplifier gate, 80 um of met1
cw_fb_tap fb_tap vss 6f
cw_fb_amp fb_amp vss 6f
* ready: detector to the 19 steering cells along the array edge, 300 um of met1
cw_ready ready vss 60f
* enabled, disabled: enable input to the bias core, the amplifier and the detector, 200 um of met1 each
cw_enabled enabled vss 15f
cw_disabled disabled vss 15f
* ib_amp, ib_buf: bias lines, 200 um of met1 each
cw_ib_amp ib_amp vss 15f
cw_ib_buf ib_buf vss 15f
* vout to its pin, 150 um of met3; fb_div to the buffer, 50 um of met1
cw_vout vout vss 15f
cw_fb_div fb_div vss 4f
cw_fb_buf fb_buf vss 4f
.ends krisetdac_open

.subckt krisetdac vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable
xcore vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable fb fb fb_out fb_out krisetdac_open
.ends krisetdac
