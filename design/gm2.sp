* second integrator transconductor, folded cascode with a degenerated nmos pair
.subckt gm2 x1p x1n x2p x2n vcm ib_gm2 VDD VSS

* mirror ratios are set by counts of one unit device, because the kit's width bins
* make a wide device carry far less than its width ratio to a narrow one

* bias input
* ib_gm2 sits 0.2 V above vbn so that it can bias the nmos cascodes directly
XRbn ib_gm2 vbn VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.2 V at 1 uA
XMNR vbn vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit, 1 uA

* input pair
XM1 f1 x1p s1 VSS sky130_fd_pr__nfet_05v0_nvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ native so that the tails keep 0.25 V with x1 at 0.55 V at slow_cold, l of 10 for drain resistance
XM2 f2 x1n s2 VSS sky130_fd_pr__nfet_05v0_nvt w=30 l=10 ad=8.7 as=8.7 pd=60.58 ps=60.58 $ matches XM1

* tails, 5 uA a side against 2.2 uA of signal at 0.35 V a side
XMT1_1 s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT1_2 s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT1_3 s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT1_4 s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT1_5 s1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT2_1 s2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT2_2 s2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT2_3 s2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT2_4 s2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XMT2_5 s2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit

* degeneration
* 30 units of 8.32 kOhm, which the body effect and 2/gm bring to 1/Gm2 near 314 kOhm
XRd1 s1 d1 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd2 d1 d2 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd3 d2 d3 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd4 d3 d4 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd5 d4 d5 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd6 d5 d6 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd7 d6 d7 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd8 d7 d8 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd9 d8 d9 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd10 d9 d10 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd11 d10 d11 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd12 d11 d12 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd13 d12 d13 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd14 d13 d14 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd15 d14 d15 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd16 d15 d16 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd17 d16 d17 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd18 d17 d18 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd19 d18 d19 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd20 d19 d20 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd21 d20 d21 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd22 d21 d22 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd23 d22 d23 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd24 d23 d24 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd25 d24 d25 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd26 d25 d26 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd27 d26 d27 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd28 d27 d28 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd29 d28 d29 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit
XRd30 d29 s2 VSS sky130_fd_pr__res_high_po w=2 l=50 $ shared resistor unit

* pmos bias
* low-voltage cascode branch, so XMPD sees the 0.2 V drain room of the fold sources
XMNP vbpc vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ nmos unit
XRbp vbp vbpc VSS sky130_fd_pr__res_high_po w=0.35 l=200 $ 200 kOhm, 0.2 V at 1 uA
XMPDC vbp vbpc pd VDD sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same current density as the output cascodes
XMPD pd vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit, l = 2 for output resistance at low drain voltage

* fold sources, 10 uA a side for the tail and the output branch
XMP1_1 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_2 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_3 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_4 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_5 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_6 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_7 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_8 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_9 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP1_10 f1 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_1 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_2 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_3 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_4 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_5 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_6 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_7 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_8 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_9 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit
XMP2_10 f2 vbp VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pmos unit

* output cascodes
XMPC1 x2n vbpc f1 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low vdsat at the top of the swing
XMPC2 x2p vbpc f2 VDD sky130_fd_pr__pfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMPC1
XMNC1 x2n ib_gm2 n1 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for low vdsat at the bottom of the swing
XMNC2 x2p ib_gm2 n2 VSS sky130_fd_pr__nfet_01v8 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XMNC1

* output sinks, 5 uA a side under common-mode control
XMN1_1 n1 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN1_2 n1 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN1_3 n1 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN1_4 n1 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN1_5 n1 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN2_1 n2 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN2_2 n2 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN2_3 n2 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN2_4 n2 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance
XMN2_5 n2 vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit for output resistance

* common-mode sense
* each degenerated pair compares one output with vcm and stays linear over 0.4 V a side,
* so the loop keeps its gain at full differential swing
XMCa1 ps x2p sa1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for x2 down to 0.5 V
XMCa2 pr vcm sa2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMCa1
XRca sa1 sa2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm against 0.5 uA tails
XMTCa1_1 sa1 vbn ta1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCa1_2 ta1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCa2_1 sa2 vbn ta2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCa2_2 ta2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMCb1 ps x2n sb1 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt for x2 down to 0.5 V
XMCb2 pr vcm sb2 VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMCb1
XRcb sb1 sb2 VSS sky130_fd_pr__res_high_po w=0.35 l=1000 $ 1 MOhm against 0.5 uA tails
XMTCb1_1 sb1 vbn tb1 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCb1_2 tb1 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCb2_1 sb2 vbn tb2 VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMTCb2_2 tb2 vbn VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ two stacked nmos units, 0.5 uA
XMPS ps ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ lvt keeps the sense drains high for x2 at 1.3 V, l = 2 nulls the systematic offset
XMPR pr pr VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches XMPS
XMPF vcmfb ps VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ 1:1 copy of the sensed current
XMNFC vcmfb ib_gm2 nf VSS sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ same density as the output cascodes, so XMNF sees the sinks' drain voltage
XMNF nf vcmfb VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long nmos unit, a fifth of each output sink

* integrating capacitor, 41 plates of 30 x 30 um
XC2 x2p x2n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=41 $ 74.5 pF, 76.4 pF differential with the common-mode capacitors, sized with Gm2 by the loop fit

* common-mode compensation
XCcp x2p VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ 3.6 pF sets the common-mode loop's dominant pole
XCcn x2n VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=2 $ matches XCcp

* estimated wire load toward the summer
cwx2p x2p VSS 30f
cwx2n x2n VSS 30f

.ends gm2
