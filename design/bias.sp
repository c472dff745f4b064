* bias generator
.subckt bias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD VSS

* constant-gm core
* w/l of 20 keeps 1 uA in weak inversion, so the current tracks n UT / R
XMcore_n1 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_n2 ng ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* eleven times the diode, ln 11 across nine resistor units gives 1 uA at tt
* the cascode on VREF holds the drains of these units still, since at l=1 they would let
* the core current follow the supply by about 12 %/V, which reaches the input Gm's tail;
* with their drains lower, eleven units and not nine give the same 1 uA
XMcore_kc pg vref_f kd VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMcore_k1 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k2 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k3 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k4 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k5 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k6 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k7 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k8 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k9 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k10 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k11 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k12 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k13 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k14 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k15 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k16 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k17 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k18 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k19 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k20 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k21 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMcore_k22 kd ng rc VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XRcore1 rc rc1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore2 rc1 rc2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore3 rc2 rc3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore4 rc3 rc4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore5 rc4 rc5 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore6 rc5 rc6 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore7 rc6 rc7 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore8 rc7 rc8 VSS sky130_fd_pr__res_high_po w=2 l=50
XRcore9 rc8 VSS VSS sky130_fd_pr__res_high_po w=2 l=50
* w=4 l=8, long for output resistance, is the unit of every pmos output below
* the cascode on vcpb holds this unit's drain still, since its drain on ng let the core follow VDD
XMcore_p core_pm pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore_pc ng vcpb core_pm VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcore_pd pg pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* six long minimum devices in series pull sn up with about 120 nA at tt
XMpull1 pull1 VSS VDD VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpull2 pull2 VSS pull1 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpull3 pull3 VSS pull2 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpull4 pull4 VSS pull3 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpull5 pull5 VSS pull4 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
XMpull6 sn VSS pull5 VDD sky130_fd_pr__pfet_01v8 w=0.6 l=20 ad=0.174 as=0.174 pd=1.78 ps=1.78
* two core diode units sink up to 1 uA, which holds sn near VSS once the core runs
XMsense1 sn ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsense2 sn ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* small, it only has to lift ng out of the zero-current state
XMstart pg sn ng VSS sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* bias outputs, 2, 1 and 1 core units
* each output only sets the tails of a differential stage, whose noise is common mode, so
* the outputs run at the least current their mirrors hold well; 5 and 2 units took 7 uW more
* the input gm's two units sit under one cascode on vcpb, because their own output
* conductance let the gm tails follow VDD, the largest supply path of the bias
XMib_gm_1 ib_gm_m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib_gm_2 ib_gm_m pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib_gm_c ib_gm vcpb ib_gm_m VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* cascode line, referred to VDD
* a quarter of a core unit through a long resistor and a replica of the cascode at its
* density holds the drains under it 0.35 V to 0.5 V below VDD
XRlinep VDD linep VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XMlinep_d vcpb vcpb linep VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* the sink is cascoded on VREF, because its current followed vcpb and let the line move 70 mV/V
XMlinep_k vcpb vref_f linep_k VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMlinep_n linep_k ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=4 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMib_ota_1 ib_ota pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMib_gm2_1 ib_gm2 pg VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cascode gates on VREF through a low-pass
* the pair's cascodes, the core's cascode and the vcpb sink take VREF through 1 MOhm and
* 5 pF, so that VREF reaches the regulation loop through the pair's gate alone
XRvref_f VREF vref_f VSS sky130_fd_pr__res_high_po w=0.35 l=1000
XCvref_f vref_f VSS sky130_fd_pr__cap_mim_m3_1 w=50 l=50

* regulation amplifier
* two core diode units, 1 uA
XMtail1 tail ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMtail2 tail ng VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 128 um2 each for offset and flicker, near weak inversion at 0.5 uA
* the pair's drains are cascoded and the compensation capacitor returns into a cascode's
* source, because a miller capacitor on ao drew jwC of VDD's ripple from the pair as ao
* followed VDD, 1.8 mV/V of error on vcm at 1 kHz
XMin_ref aon VREF tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMin_fb adn vcm tail VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* w/l of 100 leaves the pair about 50 mV of drain-source voltage at slow_cold
XMcas_o ao vref_f aon VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
XMcas_d ad vref_f adn VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=1 ad=29 as=29 pd=200.58 ps=200.58
* lvt loads keep ao high enough for the input pair at slow_cold, l=8 for their flicker
XMload_d ad ad VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMload_o ao ad VDD VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
* compensation capacitor into the cascode's source, 3.2 pF
XCcomp aon vcmvg sky130_fd_pr__cap_mim_m3_1 w=40 l=40

* pass device and reference string
* Rref is driven from a pmos pass device and not from the nmos that sinks iref, because the
* dac reference diode leaves less than 0.7 V for that nmos at slow_cold, under the 0.9 V of Rref.
* 3 uA a unit, the copy below matches it with its drain held near the same 1.0 V
* 800 um2 for flicker, since every tap of the dac carries the copy's noise; w/l of 2 keeps
* ao near 0.74 V at slow_cold, where the amplifier still has gain
XMpass1 vcmvg ao VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMpass2 vcmvg ao VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* two units above Rref put vcmvg at 19.5/17.5 of VREF
XRtop1 vcmvg top1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRtop2 top1 vcm VSS sky130_fd_pr__res_high_po w=2 l=50
* Rref, 17 units and a parallel pair, so that Iref is exactly seven dac units
XRref1 vcm ref1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref8 ref7 ref8 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref9 ref8 ref9 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref10 ref9 ref10 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref11 ref10 ref11 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref12 ref11 ref12 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref13 ref12 ref13 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref14 ref13 ref14 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref15 ref14 ref15 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref16 ref15 ref16 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref17 ref16 ref17 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref18a ref17 VSS VSS sky130_fd_pr__res_high_po w=2 l=50
XRref18b ref17 VSS VSS sky130_fd_pr__res_high_po w=2 l=50

* iref sink
* half of the pass devices, 3 uA
XMcopy nd ao VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* each leg is a self-cascoded pair over eight resistor units (0.2 V at 3 uA) under a true
* cascode on vcs. the dac's reference diode moves iref with VDD, and without the cascode the
* legs turn that into about 19 nA/V of Iref, which every tap copies
XMsink_dk nd vcs sinkk_d VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_dc sinkk_d nd sinkm_d VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsink_d sinkm_d nd sinks_d VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRsink_d1 sinks_d sinkd1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d2 sinkd1 sinkd2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d3 sinkd2 sinkd3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d4 sinkd3 sinkd4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d5 sinkd4 sinkd5 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d6 sinkd5 sinkd6 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d7 sinkd6 sinkd7 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_d8 sinkd7 VSS VSS sky130_fd_pr__res_high_po w=2 l=50
XMsink_ak iref vcs sinkk_a VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_ac sinkk_a nd sinkm_a VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsink_a sinkm_a nd sinks_a VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRsink_a1 sinks_a sinka1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a2 sinka1 sinka2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a3 sinka2 sinka3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a4 sinka3 sinka4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a5 sinka4 sinka5 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a6 sinka5 sinka6 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a7 sinka6 sinka7 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_a8 sinka7 VSS VSS sky130_fd_pr__res_high_po w=2 l=50
XMsink_bk iref vcs sinkk_b VSS sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMsink_bc sinkk_b nd sinkm_b VSS sky130_fd_pr__nfet_01v8 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMsink_b sinkm_b nd sinks_b VSS sky130_fd_pr__nfet_01v8 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XRsink_b1 sinks_b sinkb1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b2 sinkb1 sinkb2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b3 sinkb2 sinkb3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b4 sinkb3 sinkb4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b5 sinkb4 sinkb5 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b6 sinkb5 sinkb6 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b7 sinkb6 sinkb7 VSS sky130_fd_pr__res_high_po w=2 l=50
XRsink_b8 sinkb7 VSS VSS sky130_fd_pr__res_high_po w=2 l=50

* cascode line, referred to VSS
* an eighth of the copy through a cascode replica at the legs' density over a long resistor
* holds the cascodes' sources near 0.47 V, which leaves 0.2 V across each at slow_cold
XMline_p vcs ao VDD VDD sky130_fd_pr__pfet_01v8_lvt w=5 l=20 ad=1.45 as=1.45 pd=10.58 ps=10.58
XMline_n vcs vcs linem VSS sky130_fd_pr__nfet_01v8 w=1.3 l=2 ad=0.377 as=0.377 pd=3.18 ps=3.18
XRline linem VSS VSS sky130_fd_pr__res_high_po w=1 l=3600

* estimated wire loads
cwib_gm ib_gm VSS 30f
cwib_ota ib_ota VSS 30f
cwib_gm2 ib_gm2 VSS 30f
cwiref iref VSS 30f
cwvcm vcm VSS 50f
cwvcmvg vcmvg VSS 50f
cwvcs vcs VSS 30f
cwvcpb vcpb VSS 30f
.ends bias
