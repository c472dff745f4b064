* dac unit current sources and their bias mirror
.subckt dac_array iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3
+ icn0 icn1 icn2 icn3 VDD VSS

* each main tap is one unit and the reference diode is seven, so a tap takes exactly
* iref/7. every unit is repeated, not grouped, because the layout draws each one.

* reference diode, seven pmos units
XMref1_a refm1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ pmos unit, 200 um2 for flicker
XMref1_b iref iref refm1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ self-cascode, keeps the unit's drain still
XMref2_a refm2 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref2_b iref iref refm2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref3_a refm3 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref3_b iref iref refm3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref4_a refm4 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref4_b iref iref refm4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref5_a refm5 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref5_b iref iref refm5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref6_a refm6 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref6_b iref iref refm6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMref7_a refm7 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMref7_b iref iref refm7 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* main sources
XMsrc0_a srcm0 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc0_b imp0 iref srcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc1_a srcm1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc1_b imp1 iref srcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc2_a srcm2 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc2_b imp2 iref srcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsrc3_a srcm3 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsrc3_b imp3 iref srcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* feed of the sink mirror
XMfeed_a feedm iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMfeed_b ng iref feedm VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58

* sink diode, one nmos unit
XMsref_a ng ng srefm VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ nmos unit, 500 um2 since nmos flicker is about three times that of pmos
XMsref_b srefm ng srefms VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsref_c srefms ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* main sinks
XMsnk0_a imn0 ng snkm0 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk0_b snkm0 ng snkm0s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk0_c snkm0s ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk1_a imn1 ng snkm1 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk1_b snkm1 ng snkm1s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk1_c snkm1s ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk2_a imn2 ng snkm2 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk2_b snkm2 ng snkm2s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk2_c snkm2s ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk3_a imn3 ng snkm3 VSS sky130_fd_pr__nfet_01v8 w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk3_b snkm3 ng snkm3s VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsnk3_c snkm3s ng VSS VSS sky130_fd_pr__nfet_01v8 w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58

* compensation reference
* 12 pmos units in series carry 1/12 of a main unit into a diode of 29 compensation units,
* so the compensation current follows iref through devices of one geometry each
XMcfeed1_a cfeed1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed1_b cfeed1_2 iref cfeed1 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed2_a cfeed2 iref cfeed1_2 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed2_b cfeed2_3 iref cfeed2 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed3_a cfeed3 iref cfeed2_3 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed3_b cfeed3_4 iref cfeed3 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed4_a cfeed4 iref cfeed3_4 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed4_b cfeed4_5 iref cfeed4 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed5_a cfeed5 iref cfeed4_5 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed5_b cfeed5_6 iref cfeed5 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed6_a cfeed6 iref cfeed5_6 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed6_b cfeed6_7 iref cfeed6 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed7_a cfeed7 iref cfeed6_7 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed7_b cfeed7_8 iref cfeed7 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed8_a cfeed8 iref cfeed7_8 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed8_b cfeed8_9 iref cfeed8 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed9_a cfeed9 iref cfeed8_9 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed9_b cfeed9_10 iref cfeed9 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed10_a cfeed10 iref cfeed9_10 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed10_b cfeed10_11 iref cfeed10 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed11_a cfeed11 iref cfeed10_11 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed11_b cfeed11_12 iref cfeed11 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcfeed12_a cfeed12 iref cfeed11_12 VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcfeed12_b cng iref cfeed12 VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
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

* 4 nmos units copy their current into a pmos diode of 4 units
XMccopy1 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy2 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy3 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy4 ccopym cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMccopy_cas cpg ng ccopym VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p1 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p2 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p3 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcref_p4 cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation taps of 4, 8, 5 and 2 units of w=1.5 l=20
* weak-inversion units alone move by 0.5% in 50 mV, so each tap has one cascode with its
* gate on the main mirror

* compensation tap 0
XMcsrc0_1 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_2 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_3 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_4 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc0_cas icp0 iref csrcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_1 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_2 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_3 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_4 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0_cas icn0 ng csnkm0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 1
XMcsrc1_1 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_2 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_3 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_4 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_5 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_6 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_7 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_8 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc1_cas icp1 iref csrcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_1 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_2 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_3 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_4 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_5 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_6 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_7 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_8 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1_cas icn1 ng csnkm1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 2
XMcsrc2_1 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_2 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_3 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_4 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_5 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc2_cas icp2 iref csrcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_1 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_2 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_3 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_4 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_5 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2_cas icn2 ng csnkm2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 3
XMcsrc3_1 csrcm3 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc3_2 csrcm3 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsrc3_cas icp3 iref csrcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_1 csnkm3 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_2 csnkm3 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3_cas icn3 ng csnkm3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dac_array
