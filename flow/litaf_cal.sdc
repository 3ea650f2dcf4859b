# litaf_cal: the 4 MHz filter clock, ports and derates
current_design litaf_cal

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The latch decides at the fall of ph1e and holds cmp through ph2, and the clock rises
# inside ph2. We budget cmp to settle 50 ns before the edge and to hold 50 ns after it.
set_input_delay -clock clk -max [expr {$period - 50.0}] [get_ports cmp]
set_input_delay -clock clk -min 50.0 [get_ports cmp]

# cal and the reset release come from registers of the chip on the same clock
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports {cal rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {cal rst_n}]

# the trim DAC takes trim and half in ph2 of the next cycle
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {cal cmp rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]
