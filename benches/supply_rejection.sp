* krisetdac supply rejection: vout against a small signal on vdd at code 255
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 dc {vdd} ac 1
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* The enables and the trim pin that is high hang on vdd, as the outputs of the logic
* would, so they carry the supply's signal too.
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
save v(vout)
op
let vout_v = v(vout)
print vout_v
ac dec 10 1k 10meg
* the curve for the datasheet
wrdata supply_rejection.txt vdb(vout)
meas ac vout_10k_db find vdb(vout) at=10k
meas ac vout_1m_db find vdb(vout) at=1meg
let rejection_10k_db = -vout_10k_db
let rejection_1m_db = -vout_1m_db
print rejection_10k_db rejection_1m_db
.endc
