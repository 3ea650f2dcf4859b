# litaf_cal: the 4 MHz filter clock, ports and derates
current_design litaf_cal

set period 250.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% on every cell and net delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# The clock is ph2, and the latch is clocked at the fall of ph1e, 11 ns before its rise.
# cmp crosses mid-supply at most 4.47 ns after the fall of ph1e (cmp_timing bench, ss_cold
# at 1.62 V, schematic, 2026-12-23) and the whole IP's clock loads add 0.2 ns, so we budget
# 5 ns for the decision. cmp holds until the latch is clocked again.
set ph1e_fall [expr {$period - 11.0}]
set decision 5.0
set_input_delay -clock clk -max [expr {$ph1e_fall + $decision}] [get_ports cmp]
set_input_delay -clock clk -min $ph1e_fall [get_ports cmp]

# cal and the reset release come from registers of the chip on the same clock
set_input_delay -clock clk -max [expr {0.5 * $period}] [get_ports {cal rst_n}]
set_input_delay -clock clk -min 1.0 [get_ports {cal rst_n}]

# the trim DAC takes trim and half in ph2 of the next cycle
set_output_delay -clock clk -max [expr {0.5 * $period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports {cal cmp rst_n}]
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_4 -pin X [get_ports clk]
set_load 0.02 [all_outputs]
