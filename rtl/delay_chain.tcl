# run from the project root as: yosys -c rtl/delay_chain.tcl
yosys -import

set liberty $::env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
file mkdir build

read_liberty -lib $liberty
read_slang rtl/delay_chain.sv
synth -top delay_chain -flatten

# positive-edge reset flops behind one clock inverter, because the kit has no negative-edge set flop.
# the stages that reset to 1 store the inverse, so every stage is the same cell and each d path
# holds an inverter; a set flop feeding a reset flop raced its hold time in the loop runs
dfflegalize -cell {$_DFF_PN0_} 01
opt_merge
dfflibmap -liberty $liberty
abc -liberty $liberty
opt_clean -purge

# bs and q0 share a net, so a buffer keeps them as separate ports
insbuf -buf sky130_fd_sc_hd__buf_2 A X

# drive 2 for the dac switch gates on every q and qb
chtype -map sky130_fd_sc_hd__dfrtp_1 sky130_fd_sc_hd__dfrtp_2
chtype -map sky130_fd_sc_hd__clkinv_1 sky130_fd_sc_hd__inv_2
chtype -map sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__inv_2
chtype -map sky130_fd_sc_hd__buf_1 sky130_fd_sc_hd__buf_2

check -assert
stat -liberty $liberty
write_verilog -noattr build/delay_chain.v
write_json build/delay_chain.json
