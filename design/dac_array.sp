* dac unit current sources and their bias mirror
.subckt dac_array iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3
+ icn0 icn1 icn2 icn3 VDD VSS

* a main tap is one unit and the reference diode seven, so a tap takes exactly iref/7.
* a unit is two long devices in series under a cascode, and the cascode gates sit on lines
* of their own, vcp referred to VDD and vcn to VSS, so that neither the supply nor the switch
* node moves the lower devices. every unit is repeated, because the layout draws each one.

* reference diode, seven pmos units, lower gates on the cascode drains
XMref1_a1 ref1_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref1_a2 refm1 iref ref1_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref1_b iref vcp refm1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref2_a1 ref2_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref2_a2 refm2 iref ref2_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref2_b iref vcp refm2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref3_a1 ref3_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref3_a2 refm3 iref ref3_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref3_b iref vcp refm3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref4_a1 ref4_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref4_a2 refm4 iref ref4_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref4_b iref vcp refm4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref5_a1 ref5_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref5_a2 refm5 iref ref5_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref5_b iref vcp refm5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref6_a1 ref6_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref6_a2 refm6 iref ref6_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref6_b iref vcp refm6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref7_a1 ref7_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref7_a2 refm7 iref ref7_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMref7_b iref vcp refm7 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* main sources
XMsrc0_a1 src0_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc0_a2 srcm0 iref src0_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc0_b imp0 vcp srcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc1_a1 src1_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc1_a2 srcm1 iref src1_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc1_b imp1 vcp srcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc2_a1 src2_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc2_a2 srcm2 iref src2_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc2_b imp2 vcp srcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc3_a1 src3_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc3_a2 srcm3 iref src3_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMsrc3_b imp3 vcp srcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feed of the sink mirror, two units
* the feed and the sink diode are two whole units each, so that the sinks copy a tap exactly;
* series-parallel stacks of four units at one unit of current moved the sinks by up to 2%
XMfeed1_a1 feed1_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMfeed1_a2 feedm1 iref feed1_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMfeed1_b ng vcp feedm1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMfeed2_a1 feed2_a_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMfeed2_a2 feedm2 iref feed2_a_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMfeed2_b ng vcp feedm2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink diode, two nmos units, lower gates on the cascode drains
* each sink-diode unit and main sink unit stands on 200 kOhm of res_high_po, which degenerates
* the sink diode's noise that every tap copies at once. the drop is about 0.18 V at every corner,
* because iref is set by the bias's own res_high_po
XMsref1_b ng vcn srefm1 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsref1_a1 sref1_a_1 ng sref1_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsref1 sref1_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsref1_a2 srefm1 ng sref1_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsref2_b ng vcn srefm2 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsref2_a1 sref2_a_1 ng sref2_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsref2 sref2_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsref2_a2 srefm2 ng sref2_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main sinks, each on its own 200 kOhm
XMsnk0_b imn0 vcn snkm0 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk0_a1 snk0_a_1 ng snk0_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsnk0 snk0_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsnk0_a2 snkm0 ng snk0_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk1_b imn1 vcn snkm1 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk1_a1 snk1_a_1 ng snk1_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsnk1 snk1_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsnk1_a2 snkm1 ng snk1_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk2_b imn2 vcn snkm2 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk2_a1 snk2_a_1 ng snk2_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsnk2 snk2_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsnk2_a2 snkm2 ng snk2_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk3_b imn3 vcn snkm3 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk3_a1 snk3_a_1 ng snk3_s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRsnk3 snk3_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=200
XMsnk3_a2 snkm3 ng snk3_a_1 VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* cascode lines
* six lower devices in series put a third of a unit into a long nmos diode for vcn, and a
* copy of that diode pulls the same current from a long pmos diode for vcp, so both lines
* start with iref
XMline_src1 line_src_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_src2 line_src_2 iref line_src_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_src3 line_src_3 iref line_src_2 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_src4 line_src_4 iref line_src_3 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_src5 line_src_5 iref line_src_4 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_src6 vcn iref line_src_5 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMline_n1 line_n_1 vcn line_s VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline_n2 vcn vcn line_n_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline_snk1 line_snk_1 vcn line_s VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
* both line stacks stand on one 300 kOhm, which their two thirds of a unit turn into the sinks'
* own drop. vcn rises with the degeneration, and the sinks' lower pairs keep 0.26 V at slow_cold
* with 1.62 V and the switch in series
XRline line_s VSS VSS sky130_fd_pr__res_high_po w=0.35 l=300
XMline_snk2 vcp vcn line_snk_1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMline_p vcp vcp VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.5 l=15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* compensation reference
* the lower devices of 12 units in series under one cascode on vcp carry 1/12 of a unit into
* a diode of 30 compensation units
XMcfeed1 cfeed_1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed2 cfeed_2 iref cfeed_1 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed3 cfeed_3 iref cfeed_2 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed4 cfeed_4 iref cfeed_3 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed5 cfeed_5 iref cfeed_4 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed6 cfeed_6 iref cfeed_5 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed7 cfeed_7 iref cfeed_6 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed8 cfeed_8 iref cfeed_7 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed9 cfeed_9 iref cfeed_8 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed10 cfeed_10 iref cfeed_9 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed11 cfeed_11 iref cfeed_10 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed12 cfeed_12 iref cfeed_11 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed13 cfeed_13 iref cfeed_12 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed14 cfeed_14 iref cfeed_13 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed15 cfeed_15 iref cfeed_14 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed16 cfeed_16 iref cfeed_15 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed17 cfeed_17 iref cfeed_16 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed18 cfeed_18 iref cfeed_17 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed19 cfeed_19 iref cfeed_18 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed20 cfeed_20 iref cfeed_19 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed21 cfeed_21 iref cfeed_20 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed22 cfeed_22 iref cfeed_21 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed23 cfeed_23 iref cfeed_22 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed24 cfeedm iref cfeed_23 VDD sky130_fd_pr__pfet_01v8_lvt w=13 l=16 ad=3.77 as=3.77 pd=26.58 ps=26.58
XMcfeed_cas cng vcp cfeedm VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcref_n1 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n2 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n3 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n4 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n5 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n6 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n7 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n8 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n9 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n10 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n11 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n12 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n13 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n14 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n15 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n16 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n17 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n18 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n19 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n20 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n21 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n22 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n23 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n24 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n25 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n26 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n27 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n28 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n29 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_n30 cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* 4 nmos units copy their current into a pmos diode of 4 units
XMccopy1 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy2 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy3 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy4 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy_cas cpg vcn ccopym VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p1 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p2 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p3 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p4 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation taps of 4, 8, 5 and 2 units of w=1.5 l=20, each under one cascode

* compensation tap 0
XMcsrc0_1 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_2 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_3 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_4 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_cas icp0 vcp csrcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_1 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_2 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_3 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_4 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_cas icn0 vcn csnkm0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 1
XMcsrc1_1 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_2 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_3 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_4 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_5 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_6 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_7 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_8 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_cas icp1 vcp csrcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_1 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_2 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_3 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_4 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_5 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_6 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_7 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_8 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_cas icn1 vcn csnkm1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 2
XMcsrc2_1 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_2 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_3 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_4 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_5 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_cas icp2 vcp csrcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_1 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_2 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_3 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_4 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_5 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_cas icn2 vcn csnkm2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 3
XMcsrc3_1 csrcm3 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc3_2 csrcm3 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc3_cas icp3 vcp csrcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_1 csnkm3 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_2 csnkm3 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_cas icn3 vcn csnkm3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dac_array
