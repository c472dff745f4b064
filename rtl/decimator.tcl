# run from the project root as: yosys -c rtl/decimator.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/decimator.sv
synth -top decimator -flatten

dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
# the low-power isolation cells belong to power domains that this block has not got
abc -liberty $liberty -dont_use sky130_fd_sc_hd__lpflow_* -dont_use sky130_fd_sc_hd__probe*
opt_clean -purge

check -assert
stat -liberty $liberty
write_verilog -noattr build/decimator.v
write_json build/decimator.json
