* two cells in the kit's pin order, for the netlist generator tests
.subckt sky130_fd_sc_hd__inv_2 A VGND VNB VPB VPWR Y
.ends
.subckt sky130_fd_sc_hd__dfrtp_2 CLK D RESET_B VGND VNB VPB VPWR Q
.ends
