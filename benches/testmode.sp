* krisetdac test mode: each source at the test pin against its normal-mode current at mid-scale
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* steps 0 to 18 read source k at the test pin, steps 19 to 37 add source k - 19 to code 128
* Each hold is long enough for the one-unit source to settle its drain and track (about
* 0.5 pF on the drawn array) through its switch, whose gm at 195 nA is about 5 uS.
xstep index staircase256 hold=1.2u
benable0 enable0 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable0 enable0 en0 1k
benable1 enable1 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable1 enable1 en1 1k
benable2 enable2 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable2 enable2 en2 1k
benable3 enable3 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable3 enable3 en3 1k
benable4 enable4 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable4 enable4 en4 1k
benable5 enable5 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable5 enable5 en5 1k
benable6 enable6 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable6 enable6 en6 1k
benable7 enable7 0 v = v(index) > 18.5 ? v(vdd) * 1 : 0
renable7 enable7 en7 1k
benable8 enable8 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 27) < 0.5 ? 1 : 0) : 0
renable8 enable8 en8 1k
benable9 enable9 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 28) < 0.5 ? 1 : 0) : 0
renable9 enable9 en9 1k
benable10 enable10 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 29) < 0.5 ? 1 : 0) : 0
renable10 enable10 en10 1k
benable11 enable11 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 30) < 0.5 ? 1 : 0) : 0
renable11 enable11 en11 1k
benable12 enable12 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 31) < 0.5 ? 1 : 0) : 0
renable12 enable12 en12 1k
benable13 enable13 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 32) < 0.5 ? 1 : 0) : 0
renable13 enable13 en13 1k
benable14 enable14 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 33) < 0.5 ? 1 : 0) : 0
renable14 enable14 en14 1k
benable15 enable15 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 34) < 0.5 ? 1 : 0) : 0
renable15 enable15 en15 1k
benable16 enable16 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 35) < 0.5 ? 1 : 0) : 0
renable16 enable16 en16 1k
benable17 enable17 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 36) < 0.5 ? 1 : 0) : 0
renable17 enable17 en17 1k
benable18 enable18 0 v = v(index) > 18.5 ? v(vdd) * (abs(v(index) - 37) < 0.5 ? 1 : 0) : 0
renable18 enable18 en18 1k
btest0 test0 0 v = abs(v(index) - 0) < 0.5 ? v(vdd) : 0
rtest0 test0 tst0 1k
btest1 test1 0 v = abs(v(index) - 1) < 0.5 ? v(vdd) : 0
rtest1 test1 tst1 1k
btest2 test2 0 v = abs(v(index) - 2) < 0.5 ? v(vdd) : 0
rtest2 test2 tst2 1k
btest3 test3 0 v = abs(v(index) - 3) < 0.5 ? v(vdd) : 0
rtest3 test3 tst3 1k
btest4 test4 0 v = abs(v(index) - 4) < 0.5 ? v(vdd) : 0
rtest4 test4 tst4 1k
btest5 test5 0 v = abs(v(index) - 5) < 0.5 ? v(vdd) : 0
rtest5 test5 tst5 1k
btest6 test6 0 v = abs(v(index) - 6) < 0.5 ? v(vdd) : 0
rtest6 test6 tst6 1k
btest7 test7 0 v = abs(v(index) - 7) < 0.5 ? v(vdd) : 0
rtest7 test7 tst7 1k
btest8 test8 0 v = abs(v(index) - 8) < 0.5 ? v(vdd) : 0
rtest8 test8 tst8 1k
btest9 test9 0 v = abs(v(index) - 9) < 0.5 ? v(vdd) : 0
rtest9 test9 tst9 1k
btest10 test10 0 v = abs(v(index) - 10) < 0.5 ? v(vdd) : 0
rtest10 test10 tst10 1k
btest11 test11 0 v = abs(v(index) - 11) < 0.5 ? v(vdd) : 0
rtest11 test11 tst11 1k
btest12 test12 0 v = abs(v(index) - 12) < 0.5 ? v(vdd) : 0
rtest12 test12 tst12 1k
btest13 test13 0 v = abs(v(index) - 13) < 0.5 ? v(vdd) : 0
rtest13 test13 tst13 1k
btest14 test14 0 v = abs(v(index) - 14) < 0.5 ? v(vdd) : 0
rtest14 test14 tst14 1k
btest15 test15 0 v = abs(v(index) - 15) < 0.5 ? v(vdd) : 0
rtest15 test15 tst15 1k
btest16 test16 0 v = abs(v(index) - 16) < 0.5 ? v(vdd) : 0
rtest16 test16 tst16 1k
btest17 test17 0 v = abs(v(index) - 17) < 0.5 ? v(vdd) : 0
rtest17 test17 tst17 1k
btest18 test18 0 v = abs(v(index) - 18) < 0.5 ? v(vdd) : 0
rtest18 test18 tst18 1k
rtref tref 0 1k
xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16

* tester's force line on the test pin
vitest itest 0 0.3

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

* Every figure here is read after the switching has settled, so the truncation
* error of the switching itself is allowed three times the default.
.options trtol=20

.control
save v(index) i(vitest) @m.xdut.xcore.xsteer0.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer1.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer2.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer3.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer4.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer5.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer6.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer7.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer8.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer9.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer10.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer11.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer12.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer13.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer14.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer15.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer16.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer17.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer18.xload.msky130_fd_pr__pfet_01v8_lvt[id]
tran 5n 45.6u 0 50n
wrdata testmode.txt v(index) i(vitest) @m.xdut.xcore.xsteer0.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer1.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer2.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer3.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer4.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer5.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer6.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer7.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer8.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer9.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer10.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer11.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer12.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer13.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer14.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer15.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer16.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer17.xload.msky130_fd_pr__pfet_01v8_lvt[id] @m.xdut.xcore.xsteer18.xload.msky130_fd_pr__pfet_01v8_lvt[id]
.endc
