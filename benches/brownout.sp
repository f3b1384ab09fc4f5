* krisetdac brown-out: the supply from its own level down to 1.20 V and back over 10 us
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 pwl 0 {vdd} 2u {vdd} 7u 1.2 12u {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* code 128 throughout, the enables from the supply as logic would drive them
vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
vitest itest 0 0.3

* enable tied on, so it follows the supply
renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save v(vdd) v(xdut.xcore.ref) v(vout) v(xdut.xcore.ready) v(vref)
tran 10n 60u 0 20n
wrdata brownout.txt v(vdd) v(xdut.xcore.ref) v(vout) v(xdut.xcore.ready) v(vref)
.endc
