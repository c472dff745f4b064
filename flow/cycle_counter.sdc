set period 1953.125

create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# as the delay chain: 6 sigma of the 1 ns rms jitter for setup, and a 5% derate
set_clock_uncertainty -setup 6.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# rst_n is released a quarter period after a falling edge, as in the loop benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -clock_fall [expr {$period / 4}] [get_ports rst_n]

# strobe goes to the decimator, which takes it on the rising edge, and count[5] will drive the
# chop switches; each output carries one gate and its wire, as bs does, and is due 100 ns ahead
set_load 0.025 [get_ports {count[*] strobe}]
set_output_delay -clock clk -max 100.0 [get_ports {count[*] strobe}]
set_output_delay -clock clk -min 0.0 [get_ports {count[*] strobe}]
