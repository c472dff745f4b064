* input transconductor of the first integrator
.subckt gm_input INP INN vgp vgn vcmvg ib_gm VDD VSS

* input pair, each in its own p-well with the bulk on its source
XMinp vgn INP srcp srcp sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38 $ 1000 um2 for flicker, w/l of 1000 holds 25 uA deep in weak inversion
XMinn vgp INN srcn srcn sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38 $ matches XMinp

* degeneration between the sources, 25 kOhm
XRdeg1 srcp deg1 VSS sky130_fd_pr__res_high_po w=2 l=50 $ matched 8.3 kOhm unit
XRdeg2 deg1 deg2 VSS sky130_fd_pr__res_high_po w=2 l=50 $ matched unit
XRdeg3 deg2 srcn VSS sky130_fd_pr__res_high_po w=2 l=50 $ matched unit

* tail sinks, 25 uA a side
XMtailp srcp ib_gm tail_p VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ 1000 um2 for flicker, w/l of 10 saturates at 0.1 V
XMtailn srcn ib_gm tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74 $ matches XMtailp
XRtailp tail_p VSS VSS sky130_fd_pr__res_high_po w=2 l=50 $ one unit, 0.21 V at 25 uA
XRtailn tail_n VSS VSS sky130_fd_pr__res_high_po w=2 l=50 $ matches XRtailp

* sink reference for ib_gm
XMref ib_gm ib_gm ref_s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 2 uA, 1/12.5 of a tail sink at the same density
XRref1 ref_s ref1 VSS sky130_fd_pr__res_high_po w=2 l=50 $ 12.5 units, 12.5 times the tail resistor
XRref2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref5 ref4 ref5 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref6 ref5 ref6 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref7 ref6 ref7 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref8 ref7 ref8 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref9 ref8 ref9 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref10 ref9 ref10 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref11 ref10 ref11 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref12 ref11 ref12 VSS sky130_fd_pr__res_high_po w=2 l=50 $ unit
XRref13a ref12 VSS VSS sky130_fd_pr__res_high_po w=2 l=50 $ half a unit as a parallel pair
XRref13b ref12 VSS VSS sky130_fd_pr__res_high_po w=2 l=50 $ half a unit as a parallel pair

* current into the load diode
XMpbias pg ib_gm pbias_s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ a tenth of a tail sink, 2.5 uA
XRpbias pbias_s VSS VSS sky130_fd_pr__res_high_po w=1 l=255 $ 83 kOhm, ten times the tail resistor

* loads, 25 uA a side
XMloadp vgp pg loadp_s VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ 1000 um2 for flicker, lvt and w/l of 40 leave 0.3 V of margin at slow_cold
XMloadn vgn pg loadn_s VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9 $ matches XMloadp
XRloadp VDD loadp_s VSS sky130_fd_pr__res_high_po w=2 l=50 $ one unit, 0.21 V at 25 uA
XRloadn VDD loadn_s VSS sky130_fd_pr__res_high_po w=2 l=50 $ matches XRloadp

* load diode, referred to VDD
XMpdiode pg pg pdiode_s VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58 $ an eighth of a load, 3.1 uA sets 25 uA in each
XRpdiode VDD pdiode_s VSS sky130_fd_pr__res_high_po w=1 l=204 $ 67 kOhm, eight times the load resistor

* virtual-ground common mode loop
* the reference side of the pair feeds the load diode, so a high common mode lowers the load current
XRcmp vgp vcs VSS sky130_fd_pr__res_high_po w=1 l=1537 $ 500 kOhm, under 0.1 uV of input noise
XRcmn vgn vcs VSS sky130_fd_pr__res_high_po w=1 l=1537 $ matches XRcmp
XMcms VDD vcs cms_s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ w/l of 4 keeps the tail saturated at slow_cold
XMcmr pg vcmvg cmr_s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMcms
XRcms cms_s cm_s VSS sky130_fd_pr__res_high_po w=1 l=307 $ 100 kOhm cuts the loop gain so the load gate pole lies above the crossover
XRcmr cmr_s cm_s VSS sky130_fd_pr__res_high_po w=1 l=307 $ matches XRcms
XMcmtail cm_s ib_gm cmtail_s VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ 1.25 uA, half of it is what the diode lacks at balance
XRcmtail cmtail_s VSS VSS sky130_fd_pr__res_high_po w=1 l=511 $ 166 kOhm, twenty times the tail resistor

* wire loads toward ota1 and the dac, estimated
cwvgp vgp VSS 50f
cwvgn vgn VSS 50f
.ends gm_input
