* power-up ready detector on the reference loop
.subckt ready_detector vdd vss vref fb vbp ib_amp asleep ready enabled disabled

* We call the loop settled once four things hold together: the Kelvin tap is within a wide
* window around vref, vbp has lifted clear of vss, so the amplifier is regulating and not
* pinned at its rail, the units conduct, and the supply has passed 5/2 of vref. A timer then runs down from
* vdd: asleep falls at about 3 us, which powers the output buffer, and ready rises at about
* 6 us. Power-down and a supply that falls back under that trip pull the timer up again.

* bias, mirrored from the amplifier's diode on ib_amp
* Each ratio is built from one unit, because a narrow pfet carries far more than its share
* of the 8/4 diode (0.29 uA for the 1/4, not 0.125 uA, in an operating point at tt).
* window tail three units, comparator references one each
xbt wtail ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=3
xbra lowa ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbrb lowb ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* window on the tap
* The window must hold the amplifier's own offset (6.6 mV sigma at the ladder top, bias_loop
* at tt over 10 samples), so its edges sit where one side of the pair carries a third of
* the tail, 78 to 86 mV out at tt, slow and fast.
* two w 0.69 pieces a side, about 100 kohm a side
xwra1 wtail wma vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xwra2 wma wsa vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xwrb1 wtail wmb vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xwrb2 wmb wsb vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xwa wda fb wsa wtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwb wdb vref wsb wtail sky130_fd_pr__pfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xwda wda wda vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwdb wdb wdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* lowa falls while the tap is not too high, lowb while it is not too low
xwma lowa wda vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xwmb lowb wdb vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58

* headroom on vbp
* A cell at vss against three alike at vbp: pinned falls once the one at vss carries more
* than the three together, with vbp above 0.28 V at slow. The array's gates carry vbp up
* with the supply at power-up, so this check does not hold the start-up back (the window
* on the tap does). It catches the amplifier holding vbp at vss because the units cannot
* carry the ladder's current, as at a supply too low to regulate.
xhf hd disabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xhd hd hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhm pinned hd vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xhv pinned vbp vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=16 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 m=3

* units lit
* The amplifier brings vbp down from vdd at power-up and wake-up, and the ladder stays at
* 0 V until the units conduct. At fs, 1.98 V, 105 C the window's pair then works in triode
* and reads a tap at 0 V as inside the window, so the timer ran while the array was dark.
* Four unit replicas on vbp must outpull one bias unit before the timer may run, which
* happens once the units carry roughly 40 % of their current (one bias unit is about
* 0.29 uA and four units 0.78 uA at tt).
xlr1 lrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlr2 lrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlr3 lrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlr4 lrep vbp vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
xlrd lrep lrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xlrm dark lrep vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbrd dark ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* held high in power-down, where nothing else drives it
xldq dark enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply level
* At fs, 1.62 V, -40 C the loop has too little headroom to regulate below about 1.45 V of
* a slow ramp: the tap wanders through the window while vbp is already clear of vss, and
* the ladder settles only near 1.45 V. So the supply must also have passed 5/2 of vref
* (1.50 V at 0.6 V), from 25 alike w 0.69 pieces of about 12 kohm (5.3 uA at 1.62 V, low
* enough in impedance to follow a falling supply). The same trip sees a supply that falls
* back, well before the bias core stops at about 1.41 V. There is no hysteresis: a switch
* that added 20 mV of it made the whole DAC's operating point fail at fast.
xsr1 vdd sd1 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr2 sd1 sd2 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr3 sd2 sd3 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr4 sd3 sd4 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr5 sd4 sd5 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr6 sd5 sd6 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr7 sd6 sd7 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr8 sd7 sd8 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr9 sd8 sd9 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr10 sd9 sd10 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr11 sd10 sd11 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr12 sd11 sd12 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr13 sd12 sd13 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr14 sd13 sd14 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr15 sd14 vsup vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr16 vsup sd16 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr17 sd16 sd17 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr18 sd17 sd18 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr19 sd18 sd19 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr20 sd19 sd20 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr21 sd20 sd21 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr22 sd21 sd22 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr23 sd22 sd23 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr24 sd23 sd24 vss sky130_fd_pr__res_high_po w=0.69 l=25.64
xsr25 sd24 sdlow vss sky130_fd_pr__res_high_po w=0.69 l=25.64
* off in power-down, so that the divider draws nothing
xse sdlow enabled vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
* pair on two units, its vref side mirrored against one: lowc falls once the vref side
* carries more than half the tail, that is once the tap is above vref
* The pair and the nfet mirror set most of the offset, so both are large, and the trip
* moves 2.5 times the offset at the pair: 9.5 mV sigma at slow over 40 samples. A 40/4 pair
* with 4/16 mirrors gave 8 mV, but the mirrors lagged a supply falling at 0.12 V/us by
* 0.5 us, and the brown-out was then seen at 1.42 V instead of 1.45 V.
xbs1 stail ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbs2 stail ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xbrc lowc ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=8 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsa sdn vsup stail stail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsb sdr vref stail stail sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsdn sdn sdn vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsdr sdr sdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
xsmr lowc sdr vss vss sky130_fd_pr__nfet_01v8 w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* held high in power-down, where nothing else drives it
xsq lowc enabled vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* supply_low, high unless lowc is low and the bias is alive
* An unbiased comparator must read as a low supply, so that a brown-out which takes the
* bias with it still re-arms the timer. Two long pfets pull supply_low up with about
* 0.3 uA, and it falls only while eight timer units pull harder. Below about 1.1 V at
* slow those pfets are off too, so a capacitor to vdd carries supply_low with the supply.
xsin lowc_n lowc vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsip lowc_n lowc vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw1 supply_low vss swm vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsw2 swm vss vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xslp supply_low lowc_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsln supply_low lowc_n slm vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xslb slm tbias vss vss sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 0.1 pF
xslc vdd supply_low sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xsop supply_ok supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xson supply_ok supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* all five at once
xgp5 g0 dark vdd vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xgp1 g1 lowa g0 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xgp2 g2 lowb g1 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xgp4 g3 supply_low g2 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xgp3 settled pinned g3 vdd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=2.84 ps=2.84
xgn1 settled lowa vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn2 settled lowb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn4 settled supply_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn3 settled pinned vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xgn5 settled dark vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* timer, held at vdd until settled
* The capacitor to vdd carries the timer up with the supply ramp, and it runs down on one
* unit while settled. A lapse of the loop after ready never pulls it back up, so it never
* drops the output. A keeper that did so made ngspice's DC solution fall back to a
* transient operating point in some mismatch samples. Only power-down and a low supply
* re-arm it, and neither depends on the loop.
* 0.8 pF, about 6 us to ready at tt
xct vdd timer sky130_fd_pr__cap_mim_m3_1 w=20 l=20
xtdp tbias ib_amp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtdd tbias tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtdm tsink tbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtds timer settled tsink vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* re-arm, L 0.5 so that the off devices leak nothing against the one-unit sink at fast
xtre timer enabled vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtrs timer rearm vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* re-arm pulse on a falling supply_ok, about 200 ns
* rearm is low only while supply_low is high and the delayed copy of supply_ok is still
* high. At DC the copy equals supply_ok, so the pulse never fires, and gmin stepping pulls
* the copy toward vss, which holds the pulse off as well. A re-arm driven from supply_low
* itself, and one coupled through a capacitor against a weak pull-up, both let gmin
* stepping fire it part way through and lost the DAC's operating point.
* four w 0.69 pieces, 200 kohm, into 1 pF
xtd1 supply_ok td1 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xtd2 td1 td2 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xtd3 td2 td3 vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xtd4 td3 ok_delayed vss sky130_fd_pr__res_high_po w=0.69 l=102.54
xtdc ok_delayed vss sky130_fd_pr__cap_mim_m3_1 w=22.4 l=22.4
xtpa rearm supply_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtpb rearm ok_delayed vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtna rearm supply_low trn vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xtnb trn ok_delayed vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* asleep, from a high threshold on the timer
* The weak nfet puts the trip just under vdd less a pfet threshold, about 2 us ahead of
* ready. The capacitor to vdd carries asleep up with the supply from the start, before
* the inverters can drive it.
xwkp stirring timer vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xwkn stirring timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xasp asleep stirring vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xasn asleep stirring vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* 0.1 pF
xasc vdd asleep sky130_fd_pr__cap_mim_m3_1 w=7 l=7

* ready, from a Schmitt trigger on the timer
xsp1 sp timer vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp2 done timer sp vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xsp3 sp done vss vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn1 done timer sn vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn2 sn timer vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsn3 sn done vdd vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdop undone done vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdon undone done vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives 38 gate inputs in the steering cells
xop ready undone vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xon ready undone vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends ready_detector
