# run from the project root as: yosys -c rtl/cycle_counter.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/cycle_counter.sv
synth -top cycle_counter -flatten

# falling-edge flops as rising-edge reset flops behind one clock inverter, as in the delay chain
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
# the low-power isolation cells belong to power domains that this block has not got
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge

# count and strobe leave the cell, so each output gets its own buffer
insbuf -buf sky130_fd_sc_hd__buf_2 A X

check -assert
stat -liberty $liberty
write_verilog -noattr build/cycle_counter.v
write_json build/cycle_counter.json
