* current-steering switches of the main and compensation taps
.subckt dac_switches q0 q1 q2 q3 qb0 qb1 qb2 qb3 imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3
+ icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3 vgp vgn yp yn VDD VSS

* with qk high the sink pulls from vgp (yp) and the source pushes into vgn (yn)
* one switch of each pair is always on, which keeps its unit in saturation
* lvt devices turn on fully with 0.6 V of drive at slow_cold, l=0.5 keeps the channel charge small

* main tap 0
XMsrc0_n vgn qb0 imp0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsrc0_p vgp q0 imp0 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk0_p vgp q0 imn0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk0_n vgn qb0 imn0 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* main tap 1
XMsrc1_n vgn qb1 imp1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsrc1_p vgp q1 imp1 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk1_p vgp q1 imn1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk1_n vgn qb1 imn1 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* main tap 2
XMsrc2_n vgn qb2 imp2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsrc2_p vgp q2 imp2 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk2_p vgp q2 imn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk2_n vgn qb2 imn2 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* main tap 3
XMsrc3_n vgn qb3 imp3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsrc3_p vgp q3 imp3 VDD sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk3_p vgp q3 imn3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMsnk3_n vgn qb3 imn3 VSS sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* compensation taps, smaller for tens of nA
XMcsrc0_n yn qb0 icp0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc0_p yp q0 icp0 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk0_p yp q0 icn0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk0_n yn qb0 icn0 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc1_n yn qb1 icp1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc1_p yp q1 icp1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk1_p yp q1 icn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk1_n yn qb1 icn1 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc2_n yn qb2 icp2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc2_p yp q2 icp2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk2_p yp q2 icn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk2_n yn qb2 icn2 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc3_n yn qb3 icp3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsrc3_p yp q3 icp3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk3_p yp q3 icn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18
XMcsnk3_n yn qb3 icn3 VSS sky130_fd_pr__nfet_01v8_lvt w=0.8 l=0.5 ad=0.232 as=0.232 pd=2.18 ps=2.18

* estimated wire loads toward ota1, the summer and the delay chain
cwvgp vgp VSS 50f
cwvgn vgn VSS 50f
cwyp yp VSS 20f
cwyn yn VSS 20f
cwq0 q0 VSS 30f
cwq1 q1 VSS 30f
cwq2 q2 VSS 30f
cwq3 q3 VSS 30f
cwqb0 qb0 VSS 30f
cwqb1 qb1 VSS 30f
cwqb2 qb2 VSS 30f
cwqb3 qb3 VSS 30f
.ends dac_switches
