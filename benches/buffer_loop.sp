* krisetdac output buffer loop gain at 20 pF, codes 16 and 255, by double injection
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

vcode code 0 16
xcode code en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18 vdd code_sweep
xtest tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18 tref test_idle
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

* the reference loop is closed here, the buffer loop at the probe
renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable fb fb fb_div fb_buf krisetdac_open
cload vout 0 20p
vprobe fb_buf fb_div dc 0 ac 1
iprobe 0 fb_div dc 0 ac 0

* Each AC run solves its own operating point, so the DC errors are read from the ones
* that keepopinfo leaves (op1, op3) rather than from an op of their own.
.options keepopinfo

.control
save v(fb_div) v(fb_buf) i(vprobe) v(vout) v(xdut.load)
ac dec 20 10 1g
let code16_error_mv = 1e3 * (op1.v(vout) - 2 * op1.v(xdut.load))
print code16_error_mv
wrdata buffer_v16.txt v(fb_div) v(fb_buf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
wrdata buffer_i16.txt i(vprobe)

alter vcode dc = 255
alter @vprobe[acmag] = 1
alter @iprobe[acmag] = 0
ac dec 20 10 1g
let code255_error_mv = 1e3 * (op3.v(vout) - 2 * op3.v(xdut.load))
print code255_error_mv
wrdata buffer_v255.txt v(fb_div) v(fb_buf)
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 10 1g
wrdata buffer_i255.txt i(vprobe)
.endc
