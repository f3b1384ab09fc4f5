* krisetdac trim: all 32 trim codes in one stepped transient, at full scale
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

vcode code 0 255
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
vitest itest 0 0.3

* trim code voltage, decoded into the five trim pins
* each hold lets the reference loop settle to 1e-5
xstep trim_code staircase32 hold=3u
btrim0 trim_drive0 0 v = v(vdd) * (floor(v(trim_code) + 1e-3) - 2*floor(v(trim_code)/2 + 1e-3))
btrim1 trim_drive1 0 v = v(vdd) * (floor(v(trim_code)/2 + 1e-3) - 2*floor(v(trim_code)/4 + 1e-3))
btrim2 trim_drive2 0 v = v(vdd) * (floor(v(trim_code)/4 + 1e-3) - 2*floor(v(trim_code)/8 + 1e-3))
btrim3 trim_drive3 0 v = v(vdd) * (floor(v(trim_code)/8 + 1e-3) - 2*floor(v(trim_code)/16 + 1e-3))
btrim4 trim_drive4 0 v = v(vdd) * (floor(v(trim_code)/16 + 1e-3) - 2*floor(v(trim_code)/32 + 1e-3))
rtrim0 trim_drive0 trim0 1k
rtrim1 trim_drive1 trim1 1k
rtrim2 trim_drive2 trim2 1k
rtrim3 trim_drive3 trim3 1k
rtrim4 trim_drive4 trim4 1k

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
save v(trim_code) v(xdut.xcore.load)
tran 20n 96u 0 200n
wrdata trim_steps.txt v(trim_code) v(xdut.xcore.load)
.endc
