* modulator with stand-in loads on its logic outputs, shared by the loop and spectrum benches
.include modulator_circuit.inc

* bitstream and strobe loads, one kit gate and its wire each
xload BS 0 0 VDD VDD bs_load sky130_fd_sc_hd__inv_1
Cwire_bs BS 0 20f
xload_strobe STROBE 0 0 VDD VDD strobe_load sky130_fd_sc_hd__inv_1
Cwire_strobe STROBE 0 20f
