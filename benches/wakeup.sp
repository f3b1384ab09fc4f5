* krisetdac wake-up when enable rises, then low pulses of 0.1, 1 and 10 us on enable
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* code 128 throughout
vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

* powered down from the operating point, up at 1 us, and each pulse 50 us after the last rise
.param edge=10n
venable enable_drive 0 pwl 0 0 1u 0 {1u+edge} {vdd}
+ 51u {vdd} {51u+edge} 0 51.1u 0 {51.1u+edge} {vdd}
+ 101.1u {vdd} {101.1u+edge} 0 102.1u 0 {102.1u+edge} {vdd}
+ 152.1u {vdd} {152.1u+edge} 0 162.1u 0 {162.1u+edge} {vdd}
renable enable_drive enable 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save v(xdut.xcore.ref) v(vout) v(enable) v(xdut.xcore.ready) v(vref)
tran 10n 212.1u 0 200n
wrdata wakeup.txt v(xdut.xcore.ref) v(vout) v(enable) v(xdut.xcore.ready) v(vref)
.endc
