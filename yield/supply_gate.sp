* krisetdac ready detector's supply gate: the trip on a slow supply ramp up and back down

vdd vdd 0 pwl 0 0 10u 1.3 460u 1.75 910u 1.2
vss vss 0 0
vref vref 0 {vref}
* the loop held settled, so that only the supply gate decides
vbp vbp 0 0.65

renable enable vdd 1k
xenable vdd vss enable enabled disabled enable_input
xbias vdd vss ib_amp enabled disabled bias_core
* the amplifier only for its diode on ib_amp, its loop left open
xamplifier vdd vss vref vref vbp_open ib_amp enabled disabled reference_amp
xready vdd vss vref vref vbp ib_amp asleep ready enabled disabled ready_detector

.control
save v(vdd) v(xready.supply_low)
tran 100n 910u 0 200n uic
meas tran rise_at when v(xready.supply_low)=0.5 fall=1
meas tran fall_at when v(xready.supply_low)=0.5 rise=last
meas tran trip_up_v find v(vdd) at=rise_at
meas tran trip_down_v find v(vdd) at=fall_at
.endc
.end
