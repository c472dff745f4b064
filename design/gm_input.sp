* input transconductor of the first integrator
.subckt gm_input INP INN vgp vgn vcmvg ib_gm VDD VSS

* input pair
* each device sits in its own p-well with the bulk on its source, so there is no body effect
* 1000 um2 for flicker, w/l of 1000 keeps 25 uA deep in weak inversion for the largest gm
XMinp vgn INP srcp srcp sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38
XMinn vgp INN srcn srcn sky130_fd_pr__nfet_01v8_lvt w=1000 l=1 nf=20 ad=145 as=159.5 pd=1005.8 ps=1106.38

* degeneration, three matched units of 8.3 kOhm in series
XRdeg1 srcp deg1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRdeg2 deg1 deg2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRdeg3 deg2 srcn VSS sky130_fd_pr__res_high_po w=2 l=50

* tail sinks
* 1000 um2 for flicker, w/l of 10 leaves about 0.1 V of saturation voltage under 0.2 V of degeneration
XMtailp srcp ib_gm tail_p VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
XMtailn srcn ib_gm tail_n VSS sky130_fd_pr__nfet_01v8_lvt w=100 l=10 nf=4 ad=14.5 as=21.75 pd=101.16 ps=151.74
* one degeneration unit, 0.21 V at 25 uA
XRtailp tail_p VSS VSS sky130_fd_pr__res_high_po w=2 l=50
XRtailn tail_n VSS VSS sky130_fd_pr__res_high_po w=2 l=50

* sink reference
* a fifth of a tail sink at the same density, its noise is common to both tails
XMref ib_gm ib_gm ref_s VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
* five units in series
XRref1 ref_s ref1 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref2 ref1 ref2 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref3 ref2 ref3 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref4 ref3 ref4 VSS sky130_fd_pr__res_high_po w=2 l=50
XRref5 ref4 VSS VSS sky130_fd_pr__res_high_po w=2 l=50

* pmos bias current
* half the reference, 2.5 uA into the pmos diode
XMpbias pg ib_gm pbias_s VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=10 ad=2.9 as=2.9 pd=20.58 ps=20.58
* 83 kOhm, twice the reference resistor
XRpbias pbias_s VSS VSS sky130_fd_pr__res_high_po w=1 l=255

* loads
* 1000 um2 for flicker, w/l of 40 keeps the saturation voltage near 0.12 V at slow_cold
XMloadp vgp pg loadp_s VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
XMloadn vgn pg loadn_s VDD sky130_fd_pr__pfet_01v8_lvt w=200 l=5 nf=8 ad=29 as=36.25 pd=202.32 ps=252.9
* one unit, 0.21 V at 25 uA
XRloadp VDD loadp_s VSS sky130_fd_pr__res_high_po w=2 l=50
XRloadn VDD loadn_s VSS sky130_fd_pr__res_high_po w=2 l=50

* load reference diode
* an eighth of a load, so 3.1 uA here sets 25 uA in each load
XMpdiode pg pg pdiode_s VDD sky130_fd_pr__pfet_01v8_lvt w=25 l=5 ad=7.25 as=7.25 pd=50.58 ps=50.58
* 67 kOhm, eight times the load resistor
XRpdiode VDD pdiode_s VSS sky130_fd_pr__res_high_po w=1 l=204

* virtual-ground common mode loop
* 500 kOhm sense resistors, their noise is under 0.1 uV at the input
XRcmp vgp vcs VSS sky130_fd_pr__res_high_po w=1 l=1537
XRcmn vgn vcs VSS sky130_fd_pr__res_high_po w=1 l=1537
* w/l of 4 keeps the tail in saturation at slow_cold
XMcms VDD vcs cms_s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMcmr pg vcmvg cmr_s VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 100 kOhm degeneration cuts the loop gain by 2.7, so the load gate pole stays above the crossover
XRcms cms_s cm_s VSS sky130_fd_pr__res_high_po w=1 l=307
XRcmr cmr_s cm_s VSS sky130_fd_pr__res_high_po w=1 l=307
* 1.25 uA tail, so the reference side carries the 0.6 uA that the diode lacks when the loop is balanced
XMcmtail cm_s ib_gm cmtail_s VSS sky130_fd_pr__nfet_01v8_lvt w=5 l=10 ad=1.45 as=1.45 pd=10.58 ps=10.58
* 166 kOhm, four times the reference resistor
XRcmtail cmtail_s VSS VSS sky130_fd_pr__res_high_po w=1 l=511

* wire loads toward ota1 and the dac, estimated
cwvgp vgp VSS 50f
cwvgn vgn VSS 50f
.ends gm_input
