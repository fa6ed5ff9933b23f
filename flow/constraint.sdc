current_design olowur_trim

# 100 ns is a hundred times the fastest comparator clock, and every port budget is a share of it
set period 100.0
set port_share 0.2

create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# ports
set inputs [get_ports {rst_n dec dphase}]
set outputs [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.02 $outputs

# DEC and DPHASE move after the rising edge and CODE and TRIM_OUT are read on it, while every
# register moves on the falling one, so each port path has half a period less its share.
# The reset is TEST, which also opens the clock gate, so it is timed like the data.
set_input_delay -clock clk -max [expr {$port_share * $period}] $inputs
set_input_delay -clock clk -min 0 $inputs
set_output_delay -clock clk -max [expr {$port_share * $period}] $outputs
set_output_delay -clock clk -min 0 $outputs
