set period 1953.125

create_clock -name clk -period $period [get_ports clk]
set_input_transition 1.0 [get_ports clk]

# as the delay chain: 6 sigma of the 1 ns rms jitter for setup, and a 5% derate
set_clock_uncertainty -setup 6.0 [get_clocks clk]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# bs leaves the delay chain and strobe the cycle counter after a falling edge. run_flow.py
# reads their latest and earliest arrival over the slow and fast corners from those blocks'
# routed timing in the same run, and passes them on here in ns
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {bs strobe}]
set_input_delay -clock clk -clock_fall -max $::env(BS_DELAY_MAX_NS) [get_ports bs]
set_input_delay -clock clk -clock_fall -min $::env(BS_DELAY_MIN_NS) [get_ports bs]
set_input_delay -clock clk -clock_fall -max $::env(STROBE_DELAY_MAX_NS) [get_ports strobe]
set_input_delay -clock clk -clock_fall -min $::env(STROBE_DELAY_MIN_NS) [get_ports strobe]

# rst_n is released a quarter period after a falling edge, as in the loop benches
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports rst_n]
set_input_delay -clock clk -clock_fall [expr {$period / 4}] [get_ports rst_n]

# the reader takes dout at a rising edge while dvalid is high, and is left half a period
set_load 0.025 [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {dout[*] dvalid}]
set_output_delay -clock clk -min 0.0 [get_ports {dout[*] dvalid}]
