# cmp budget case: settle 5 ns before the edge, hold 239 ns after it
current_design litaf_cal

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_input_delay -clock clk -max [expr {$period - 5.0}] [get_ports cmp]
set_input_delay -clock clk -min 239.0 [get_ports cmp]
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports {cal rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {cal rst_n}]
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {cal cmp rst_n}]
set_load 0.02 [all_outputs]
