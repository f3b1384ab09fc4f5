* krisetdac supply current at zero and full scale, from a transient
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ code_steps first=0 second=255 third=128 at2=3u at3=6u edge=1n
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save i(vdd) v(vout)
tran 10n 9u 0 50n
meas tran idd_zero avg i(vdd) from=2u to=3u
meas tran idd_full avg i(vdd) from=5u to=6u
meas tran idd_mid avg i(vdd) from=8u to=9u
let drawn = idd_zero
if idd_full < drawn
  let drawn = idd_full
end
if idd_mid < drawn
  let drawn = idd_mid
end
let idd_ua = -1e6 * drawn
print idd_ua
let idd_zero_ua = -1e6 * idd_zero
let idd_full_ua = -1e6 * idd_full
let idd_mid_ua = -1e6 * idd_mid
print idd_zero_ua idd_full_ua idd_mid_ua
.endc
