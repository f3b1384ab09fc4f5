* krisetdac reference loop gain with the array's gate load, by double injection
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

vcode code 0 128
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

* the buffer loop is closed here, the reference loop at the probe
renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable fb_tap fb_amp fb fb krisetdac_open
cload vout 0 20p
vprobe fb_amp fb_tap dc 0 ac 1
iprobe 0 fb_tap dc 0 ac 0

* the bias levels come from the first AC run's operating point (op1)
.options keepopinfo

.control
save v(vdd) v(fb_tap) v(fb_amp) i(vprobe) v(xdut.vbp) v(xdut.ref) v(xdut.xreference.tail)
ac dec 20 1 1g
let vbp = op1.v(xdut.vbp)
let ref_top = op1.v(xdut.ref)
let tail_vsd = op1.v(vdd) - op1.v(xdut.xreference.tail)
print tail_vsd
print vbp ref_top
wrdata bias_v.txt v(fb_tap) v(fb_amp)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 1 1g
wrdata bias_i.txt i(vprobe)
.endc
