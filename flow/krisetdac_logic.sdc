# krisetdac_logic: 20 MHz from the chip's digital side

create_clock -name clk -period 50 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [all_inputs -no_clocks]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X $inputs
set_input_delay -max 10 -clock clk $inputs
set_input_delay -min 1 -clock clk $inputs
# Each output drives about 6 fF of gates in its steering cell, and the rest is wire to the array.
set_load 0.02 [all_outputs]
set_output_delay -max 10 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]

# The tester drives test_en and test_step with no relation to clk, and rst_n may be
# released at any time. Each is taken in by a two-flop synchroniser, so no path from
# these ports is timed.
set_false_path -from [get_ports {rst_n test_en test_step}]
