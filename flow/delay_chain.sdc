set period 1953.125

create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# 6 sigma of the 1 ns rms jitter in the SNDR row; it does not enter hold, which is one edge
set_clock_uncertainty -setup 6.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# d comes from the comparator's NAND SR latch, a few ns after the rising edge.
# 10 ns is a bound for the slow corner, not a measured figure
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports d]
set_input_delay -clock clk -max 10.0 [get_ports d]
set_input_delay -clock clk -min 0.2 [get_ports d]

# rst_n is released a quarter period after a falling edge, as in the loop benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -clock_fall [expr {$period / 4}] [get_ports rst_n]

# q and qb each drive four dac switch gates and 30 fF of wire; bs drives one inv_1.
# the compensation taps must settle y (about 55 ns) before the comparator samples it
# at the rising edge, so outputs are due 100 ns ahead of it
set_load 0.05 [get_ports {q[*] qb[*]}]
set_load 0.025 [get_ports bs]
set_output_delay -clock clk -max 100.0 [get_ports {q[*] qb[*] bs}]
set_output_delay -clock clk -min 0.0 [get_ports {q[*] qb[*] bs}]
