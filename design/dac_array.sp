* dac unit current sources and their bias mirror
.subckt dac_array iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3
+ icn0 icn1 icn2 icn3 VDD VSS

* every main source, sink and feed is a whole number of one unit of 0.176 uA, so the array
* can be drawn common-centroid. a pmos unit is a self-cascode of w=2 l=20 at the supply under
* w=4 l=10 at the output. an nmos unit stacks two w=2 l=20 under w=2 l=10, because nmos
* flicker is about three times that of pmos.
* m and mult together give each group the current and the mismatch of that many separate
* units, at a fraction of the simulation time of repeated instances.

* reference diode, 34 units take iref, so a tap of 5 units gives 5/34 of it
XMref_a refm iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=34 mult=34
XMref_b iref iref refm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=34 mult=34

* main source 0, 5 units
XMsrc0_a srcm0 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsrc0_b imp0 iref srcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* main source 1, 5 units
XMsrc1_a srcm1 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsrc1_b imp1 iref srcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* main source 2, 5 units
XMsrc2_a srcm2 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsrc2_b imp2 iref srcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* main source 3, 5 units
XMsrc3_a srcm3 iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsrc3_b imp3 iref srcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* feed of the sink mirror, 5 units
XMfeed_a feedm iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMfeed_b ng iref feedm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58 m=5 mult=5

* sink diode, 5 units
XMsref_a ng ng srefm VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsref_b srefm ng srefms VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsref_c srefms ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* main sink 0, 5 units
XMsnk0_a imn0 ng snkm0 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk0_b snkm0 ng snkm0s VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk0_c snkm0s ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* main sink 1, 5 units
XMsnk1_a imn1 ng snkm1 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk1_b snkm1 ng snkm1s VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk1_c snkm1s ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* main sink 2, 5 units
XMsnk2_a imn2 ng snkm2 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk2_b snkm2 ng snkm2s VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk2_c snkm2s ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* main sink 3, 5 units
XMsnk3_a imn3 ng snkm3 VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk3_b snkm3 ng snkm3s VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5
XMsnk3_c snkm3s ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=5 mult=5

* compensation references
* one main unit into 59 compensation units, w=1.5 l=20 in weak inversion, sets 3 nA a unit
XMcfeed_na cfeedm_n iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcfeed_nb cng iref cfeedm_n VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=10 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcfeed_pa cpg ng cfeedm_p VSS sky130_fd_pr__nfet_01v8 w=2 l=10 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcfeed_pb cfeedm_p ng cfeedm_ps VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcfeed_pc cfeedm_ps ng VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=20 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMcref_p cpg cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=59 mult=59
XMcref_n cng cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=59 mult=59

* weak-inversion units alone move by 0.5% in 50 mV, so each tap has one cascode with its
* gate on the main mirror

* compensation tap 0, 13 units, 39 nA
XMcsrc0 csrcm0 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=13 mult=13
XMcsrc0_cas icp0 iref csrcm0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk0 csnkm0 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=13 mult=13
XMcsnk0_cas icn0 ng csnkm0 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 1, 25 units, 75 nA
XMcsrc1 csrcm1 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=25 mult=25
XMcsrc1_cas icp1 iref csrcm1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk1 csnkm1 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=25 mult=25
XMcsnk1_cas icn1 ng csnkm1 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 2, 17 units, 51 nA
XMcsrc2 csrcm2 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=17 mult=17
XMcsrc2_cas icp2 iref csrcm2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk2 csnkm2 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=17 mult=17
XMcsnk2_cas icn2 ng csnkm2 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation tap 3, 6 units, 18 nA
XMcsrc3 csrcm3 cpg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6
XMcsrc3_cas icp3 iref csrcm3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMcsnk3 csnkm3 cng VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=20 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=6 mult=6
XMcsnk3_cas icn3 ng csnkm3 VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends dac_array
