current_design etaquad_seq

# CLOCK
create_clock -name clk -period 100 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ASYNCHRONOUS INPUTS
# en and rst_n clear registers directly and test enters a two-flop synchroniser, so none of them has a
# relation to clk. Each keeps a bound on its wire to the first register and drops its hold and removal checks.
set async_inputs [get_ports {rst_n en test}]
set_input_delay 0 -clock clk $async_inputs
set_max_delay 5 -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs

# OUTPUTS
# Every output is a register that drives switch drivers in the analog blocks.
set_output_delay -max 20 -clock clk [all_outputs]
set_output_delay -min 0 -clock clk [all_outputs]
