* krisetdac supply current with enable low, 20 us after it falls
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* running at code 128 until enable falls at 1 us; the code stays applied
vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

venable enable_drive 0 pwl 0 {vdd} 1u {vdd} 1.01u 0
renable enable_drive enable 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save i(vdd) i(vitest) i(vref) v(vout) v(xdut.xcore.ready) v(xdut.xcore.vbp)
tran 10n 22u 0 100n
meas tran idd_on avg i(vdd) from=0.5u to=1u
meas tran idd avg i(vdd) from=21u to=22u
meas tran itest avg i(vitest) from=21u to=22u
meas tran iref avg i(vref) from=21u to=22u
meas tran vout_off max v(vout) from=21u to=22u
let idd_ua = -1e6 * idd
let idd_on_ua = -1e6 * idd_on
let itest_na = 1e9 * itest
let iref_na = -1e9 * iref
let vout_mv = 1e3 * vout_off
print idd_ua idd_on_ua itest_na iref_na vout_mv
.endc
