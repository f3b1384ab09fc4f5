* krisetdac output against a 20 mV supply step and back, code 255
.include ../circuits/krisetdac.spice
.include stimulus.spice

* The supply steps down first, except at 1.62 V, where it steps up so that it stays in
* its range.
.param supply_step={vdd < 1.7 ? 0.02 : -0.02}
vdd vdd 0 pwl 0 {vdd} 2u {vdd} 2.1u {vdd+supply_step} 7u {vdd+supply_step} 7.1u {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

vcode code 0 255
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
tran 5n 12u 0 20n
wrdata supply_step.txt v(vout) v(vdd) v(xdut.xcore.ref)
.endc
