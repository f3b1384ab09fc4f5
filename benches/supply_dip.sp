* krisetdac output and ladder top through a 50 mV supply dip with 100 ns edges, code 128
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 pwl 0 {vdd} 2u {vdd} 2.1u {vdd-0.05} 7u {vdd-0.05} 7.1u {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
vitest itest 0 0.3

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save v(vout) v(vdd) v(xdut.xcore.ref)
tran 5n 14u 0 20n
wrdata supply_dip.txt v(vout) v(vdd) v(xdut.xcore.ref)
meas tran vout_before find v(vout) at=1.9u
meas tran vout_low min v(vout) from=2u to=14u
meas tran vout_high max v(vout) from=2u to=14u
meas tran vout_end find v(vout) at=14u
meas tran ladder_before find v(xdut.xcore.ref) at=1.9u
meas tran ladder_low min v(xdut.xcore.ref) from=2u to=14u
meas tran ladder_high max v(xdut.xcore.ref) from=2u to=14u
.endc
