* krisetdac start-up from a 1 us and a 1 ms supply ramp
.include ../circuits/krisetdac.spice
.include stimulus.spice

.param ramp=1u
vdd vdd 0 pwl 0 0 {ramp} {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* code 128 from the start, as from logic out of reset or a live code bus; the enables
* follow the supply
vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
rtrim0 trim0 0 1k
rtrim1 trim1 0 1k
rtrim2 trim2 0 1k
rtrim3 trim3 0 1k
rtrim4 trim4 vdd 1k
vitest itest 0 0.3

* enable tied on, so it rises with the supply
renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
* Steps are capped at 10 ns for the fast ramp and 250 ns for the slow one, and the
* simulator still shortens them at every edge. Steps of 5 ns and 100 ns took twice as
* long and moved no figure by a tenth of its margin.
save v(xdut.xcore.ref) v(xdut.xcore.vbp) v(vout) v(xdut.xcore.ready) v(vref)
tran 5n 45u 0 10n uic
wrdata startup_fast.txt v(xdut.xcore.ref) v(xdut.xcore.vbp) v(vout) v(xdut.xcore.ready) v(vref)
alterparam ramp=1m
reset
tran 100n 1.04m 0 250n uic
wrdata startup_slow.txt v(xdut.xcore.ref) v(xdut.xcore.vbp) v(vout) v(xdut.xcore.ready) v(vref)
.endc
