* krisetdac settling: code 16 to 255 and back, one clock edge each
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

xcode en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ code_steps first=16 second=255 third=16 at2=0.5u at3=3.5u edge=1n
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
* every source's drain, and the gates of a thermometer and the smallest binary source
save v(vout) v(xdut.xcore.load) v(xdut.xcore.s0) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.s5) v(xdut.xcore.s6) v(xdut.xcore.s7) v(xdut.xcore.s8) v(xdut.xcore.s9) v(xdut.xcore.s10) v(xdut.xcore.s11) v(xdut.xcore.s12) v(xdut.xcore.s13) v(xdut.xcore.s14) v(xdut.xcore.s15) v(xdut.xcore.s16) v(xdut.xcore.s17) v(xdut.xcore.s18) v(xdut.xcore.xsteer1.gl) v(xdut.xcore.xsteer1.gd) v(xdut.xcore.xsteer18.gl) v(xdut.xcore.xsteer18.gd)
tran 2n 6.5u 0 10n
wrdata settling.txt v(vout) v(xdut.xcore.load) v(xdut.xcore.s0) v(xdut.xcore.s1) v(xdut.xcore.s2) v(xdut.xcore.s3) v(xdut.xcore.s4) v(xdut.xcore.s5) v(xdut.xcore.s6) v(xdut.xcore.s7) v(xdut.xcore.s8) v(xdut.xcore.s9) v(xdut.xcore.s10) v(xdut.xcore.s11) v(xdut.xcore.s12) v(xdut.xcore.s13) v(xdut.xcore.s14) v(xdut.xcore.s15) v(xdut.xcore.s16) v(xdut.xcore.s17) v(xdut.xcore.s18) v(xdut.xcore.xsteer1.gl) v(xdut.xcore.xsteer1.gd) v(xdut.xcore.xsteer18.gl) v(xdut.xcore.xsteer18.gd)
.endc
