source /opt/signoff/sdc.tcl

# clock
# 2.048 MHz, rounded down
set period 488.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# port electrical
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# port budgets
# Delays count from the mean clock arrival at the registers once the tree is built, so the
# flow must source this file again after clock tree synthesis.
set outside [at_mean_arrival clk]

# bs leaves the quantizer's flip-flop early in the high phase and is taken on the falling edge.
# 25 ns covers the non-overlap gap and phase lag (at most 10 ns and 5 ns) with room to spare.
set_input_delay {*}$outside -max 25.0 [get_ports bs]
set_input_delay {*}$outside -min 0.0 [get_ports bs]

set_input_delay {*}$outside -max [expr {0.2 * $period}] [get_ports rst_n]
set_input_delay {*}$outside -min 0.0 [get_ports rst_n]

set_output_delay {*}$outside -max [expr {0.2 * $period}] [get_ports {code[*] valid}]
set_output_delay {*}$outside -min 0.0 [get_ports {code[*] valid}]

# derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05
