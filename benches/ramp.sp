* krisetdac DVS ramp: ramp at 1 through the logic's RTL, 112 to 144 and back across the major carry
.include ../circuits/krisetdac.spice
.include stimulus.spice

vdd vdd 0 {vdd}
vss vss 0 0
vref vref_pin 0 {vref}
rref vref_pin vref 100

* clock, reset, ramp setting and code bus
* ramp is held at 0 until 4 us, so the target of 112 is applied straight after the
* reset, and the output has settled by 2 us. Each code change costs about 100 Newton
* iterations, and a soft-start climb would add 111 of them. The bus then moves to 144
* at 5 us and back at 8.5 us, 10 ns after a clock edge.
vclock_control clock_control 0 0.5
aclock clock_control d_clk clock_source
.model clock_source d_osc cntl_array=[0 1] freq_array=[20e6 20e6] duty_cycle=0.5 init_phase=0 rise_delay=200p fall_delay=200p
vrst rst_n 0 pwl 0 0 0.5u 0 0.501u {vdd}
vtest_en test_en 0 0
vtest_step test_step 0 0

vramp_set ramp_set 0 pwl 0 0 4.02u 0 4.021u {vdd}
rramp2 ramp2 0 1k
rramp1 ramp1 0 1k
rramp0 ramp_set ramp0 1k

vcode_rise code_rise 0 pwl 0 0 5.01u 0 5.011u {vdd} 8.51u {vdd} 8.511u 0
vcode_fall code_fall 0 pwl 0 {vdd} 5.01u {vdd} 5.011u 0 8.51u 0 8.511u {vdd}
vcode_high code_high 0 {vdd}
rcode7 code_rise code7 1k
rcode6 code_fall code6 1k
rcode5 code_fall code5 1k
rcode4 code_high code4 1k
rcode3 code3 0 1k
rcode2 code2 0 1k
rcode1 code1 0 1k
rcode0 code0 0 1k

* logic, with a flop's clock-to-output delay and cell-like edges
.model to_logic adc_bridge in_low=0.5 in_high=1.0 rise_delay=10p fall_delay=10p
.model from_logic dac_bridge out_low=0 out_high={vdd} t_rise=200p t_fall=200p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/krisetdac_logic.vvp"] delay=300p
ainputs [rst_n code7 code6 code5 code4 code3 code2 code1 code0 test_en test_step ramp2 ramp1 ramp0]
+ [d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_en d_test_step d_ramp2 d_ramp1 d_ramp0] to_logic
alogic [d_clk d_rst_n d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1 d_code0 d_test_en d_test_step d_ramp2 d_ramp1 d_ramp0]
+ [d_en18 d_en17 d_en16 d_en15 d_en14 d_en13 d_en12 d_en11 d_en10 d_en9 d_en8 d_en7 d_en6 d_en5 d_en4 d_en3 d_en2 d_en1 d_en0
+ d_tst18 d_tst17 d_tst16 d_tst15 d_tst14 d_tst13 d_tst12 d_tst11 d_tst10 d_tst9 d_tst8 d_tst7 d_tst6 d_tst5 d_tst4 d_tst3 d_tst2 d_tst1 d_tst0
+ d_tref d_ramping] logic
aoutputs [d_en0 d_en1 d_en2 d_en3 d_en4 d_en5 d_en6 d_en7 d_en8 d_en9 d_en10 d_en11 d_en12 d_en13 d_en14 d_en15 d_en16 d_en17 d_en18
+ d_tst0 d_tst1 d_tst2 d_tst3 d_tst4 d_tst5 d_tst6 d_tst7 d_tst8 d_tst9 d_tst10 d_tst11 d_tst12 d_tst13 d_tst14 d_tst15 d_tst16 d_tst17 d_tst18 d_tref d_ramping]
+ [q_en0 q_en1 q_en2 q_en3 q_en4 q_en5 q_en6 q_en7 q_en8 q_en9 q_en10 q_en11 q_en12 q_en13 q_en14 q_en15 q_en16 q_en17 q_en18
+ q_tst0 q_tst1 q_tst2 q_tst3 q_tst4 q_tst5 q_tst6 q_tst7 q_tst8 q_tst9 q_tst10 q_tst11 q_tst12 q_tst13 q_tst14 q_tst15 q_tst16 q_tst17 q_tst18 q_tref q_ramping] from_logic

* the logic's output cells and the route to the drivers
ren0 q_en0 en0 1k
ren1 q_en1 en1 1k
ren2 q_en2 en2 1k
ren3 q_en3 en3 1k
ren4 q_en4 en4 1k
ren5 q_en5 en5 1k
ren6 q_en6 en6 1k
ren7 q_en7 en7 1k
ren8 q_en8 en8 1k
ren9 q_en9 en9 1k
ren10 q_en10 en10 1k
ren11 q_en11 en11 1k
ren12 q_en12 en12 1k
ren13 q_en13 en13 1k
ren14 q_en14 en14 1k
ren15 q_en15 en15 1k
ren16 q_en16 en16 1k
ren17 q_en17 en17 1k
ren18 q_en18 en18 1k
rtst0 q_tst0 tst0 1k
rtst1 q_tst1 tst1 1k
rtst2 q_tst2 tst2 1k
rtst3 q_tst3 tst3 1k
rtst4 q_tst4 tst4 1k
rtst5 q_tst5 tst5 1k
rtst6 q_tst6 tst6 1k
rtst7 q_tst7 tst7 1k
rtst8 q_tst8 tst8 1k
rtst9 q_tst9 tst9 1k
rtst10 q_tst10 tst10 1k
rtst11 q_tst11 tst11 1k
rtst12 q_tst12 tst12 1k
rtst13 q_tst13 tst13 1k
rtst14 q_tst14 tst14 1k
rtst15 q_tst15 tst15 1k
rtst16 q_tst16 tst16 1k
rtst17 q_tst17 tst17 1k
rtst18 q_tst18 tst18 1k
rtref q_tref tref 1k
* ramping goes to the buck's power-good logic, about one gate input
rramping q_ramping ramping 1k
cramping ramping 0 5f

xtrim trim0 trim1 trim2 trim3 trim4 trim_code code=16
vitest itest 0 0.3

renable enable vdd 1k
xdut vdd vss vref vout itest trim0 trim1 trim2 trim3 trim4
+ en0 en1 en2 en3 en4 en5 en6 en7 en8 en9 en10 en11 en12 en13 en14 en15 en16 en17 en18
+ tst0 tst1 tst2 tst3 tst4 tst5 tst6 tst7 tst8 tst9 tst10 tst11 tst12 tst13 tst14 tst15 tst16 tst17 tst18
+ tref enable krisetdac
cload vout 0 20p

.control
* The step limit stays at 10 ns. With 25 ns ngspice rejected time points after Icarus
* had taken a clock edge, and the d_cosim shim stopped on time reversal.
set xtrtol=7
save v(vout) v(ramping) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15) v(en16) v(en17) v(en18)
tran 5n 12u 0 10n
wrdata ramp.txt v(vout) v(ramping) v(en0) v(en1) v(en2) v(en3) v(en4) v(en5) v(en6) v(en7) v(en8) v(en9) v(en10) v(en11) v(en12) v(en13) v(en14) v(en15) v(en16) v(en17) v(en18)
.endc
