* first integrator amplifier with its integrating capacitors
.subckt ota1 vgp vgn x1p x1n vcm ib_ota VDD VSS

* bias reference
* long channels in every mirror for output resistance
XMbias ib_ota ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* input pair
* w/l of 20 holds 3 uA in weak inversion for the most gm per current, l of 3 for output resistance
XMinp fa vgp tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
XMinn fb vgn tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
* 6 uA, three times the reference
XMtail tail ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58

* first stage loads, driven by the output common mode loop
* twice the cmfb diode, 3 uA each
XMloada fa pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMloadb fb pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output stage
* w/l of 20 gives 0.1 V of saturation voltage for the top of the swing, and leaves the first stage loads 0.3 V at fast_hot
XMoutp x1p fa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
XMoutn x1n fb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=1 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
* 10 uA sinks, five times the reference
XMsinkp x1p ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMsinkn x1n ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=20 l=8 ad=5.8 as=5.8 pd=40.58 ps=40.58

* miller compensation
* 1.5 pF sets the unity gain near 8 MHz with the input pair's gm
XCcp ccp x1p sky130_fd_pr__cap_mim_m3_1 w=27 l=27
XCcn ccn x1n sky130_fd_pr__cap_mim_m3_1 w=27 l=27
* 25 kOhm puts the zero near the output pole, which is worth 15 deg of margin over 15 kOhm
XRzp fa ccp VSS sky130_fd_pr__res_high_po w=1 l=77
XRzn fb ccn VSS sky130_fd_pr__res_high_po w=1 l=77

* integrating capacitors, 30 pF each
XC1n vgp x1n sky130_fd_pr__cap_mim_m3_1 w=122 l=122
XC1p vgn x1p sky130_fd_pr__cap_mim_m3_1 w=122 l=122

* output common mode sense
* 1 MOhm each, several times the output resistance so the gain stays up
XRcmp x1p cms VSS sky130_fd_pr__res_high_po w=1 l=3076
XRcmn x1n cms VSS sky130_fd_pr__res_high_po w=1 l=3076
* 0.4 pF across each resistor cancels the pole at the sense node
XCcmp x1p cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14
XCcmn x1n cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* output common mode amplifier
XMcms pcm cms cm_s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMcmr pref vcm cm_s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 3 uA, one and a half times the reference
XMcmtail cm_s ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58
* half a first stage load, 1.5 uA each
XMpcm pcm pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wire loads toward gm2 and the summer, estimated
cwx1p x1p VSS 50f
cwx1n x1n VSS 50f
.ends ota1
