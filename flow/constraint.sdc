# Decoder constraints

set period 250.0
set inputs [get_ports {mode[*] rail_ok rst_n clk_ok}]
set outputs [all_outputs]

# 4 MHz clock
# The setup uncertainty held for hold too would put delay cells between registers.
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.25 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# drivers and loads
# Each enable drives a level shifter input, about 10 fF of thick-oxide gate and 10 fF of wiring.
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.03 $outputs

# 5% derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# asynchronous inputs
# MODE and RAIL_OK are sampled only by the first synchroniser stage. RST_N and CLK_OK clear only
# the reset synchroniser, with no relation to the clock, and a recovery miss there costs one
# edge. A one-period bound keeps the input and reset nets short, and their hold and removal
# checks are dropped.
set_input_delay 0 -clock clk $inputs
set_max_delay -ignore_clock_latency $period -from $inputs
set_false_path -hold -from $inputs

# enables
# The level shifters take the enables with no clock, and a fifth of the period is kept for them.
set_output_delay [expr {0.2 * $period}] -clock clk -max $outputs
set_output_delay 0 -clock clk -min $outputs
