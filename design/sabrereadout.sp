* sabrereadout top cell
.subckt sabrereadout VDD VSS INP INN VREF CLK RST_N BS STROBE

* first integrator
xgm INP INN vgp vgn vcmvg ib_gm VDD VSS gm_input
xota vgp vgn x1p x1n vcm ib_ota VDD VSS ota1

* second integrator and summing node
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD VSS gm2
xsum x1p x1n x2p x2n yp yn VSS summer

* quantiser and delay chain
xcmp yp yn CLK d db VDD VSS comparator
xchain CLK RST_N d q0 q1 q2 q3 qb0 qb1 qb2 qb3 BS VDD VSS delay_chain

* cycle counter, whose wrap is the decimator's word strobe
xcount CLK RST_N count0 count1 count2 count3 count4 count5 STROBE VDD VSS cycle_counter

* fir dac, main taps into the virtual ground, compensation taps into y
xsw q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD VSS dac_switches
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD VSS dac_array

* references
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD VSS bias
.ends sabrereadout
