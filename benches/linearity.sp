* krisetdac linearity: all 256 codes in one stepped transient, one code a hold
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* code voltage, decoded into the enables
* A transient steps the code and every code starts from the last solution. A DC
* sweep restarts each point cold under the sign-off's ngspice settings.
* The code falls from 255, so that the buffer reaches code 16 from above and not
* while it recovers from the codes under 16, where its output stage runs out of gain.
xstep step staircase256 hold=0.6u edge=5n
bcode code 0 v = 255 - v(step)
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16

* test pin held by the tester's force line
vitest itest 0 0.3

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

* Every figure here is read after the switching has settled, so the truncation
* error of the switching itself is allowed about six times the default. Against
* trtol=20, INL, DNL and offset moved by under 0.001 LSB and 0.001 mV with it.
.options trtol=40

.control
save v(code) v(xdut.xcore.load) v(vout)
* a longer step limit moves the buffered output, by 0.1 mV at 600 ns
tran 10n 153.6u 0 100n
wrdata linearity.txt v(code) v(xdut.xcore.load) v(vout)
.endc
