* first integrator amplifier with its integrating capacitors
.subckt ota1 vgp vgn x1p x1n vcm ib_ota VDD VSS

* bias reference for ib_ota
XMbias ib_ota ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=2.17 l=8 ad=0.63 as=0.63 pd=4.92 ps=4.92 $ 1 uA, l of 8 in every mirror for output resistance, w of 2.17 and not 2 because the narrow device carries more than its share

* input pair
XMinp fa vgp tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ w/l of 20 holds 3 uA in weak inversion, l of 3 for gain
XMinn fb vgn tail VSS sky130_fd_pr__nfet_01v8_lvt w=60 l=3 nf=3 ad=11.6 as=11.6 pd=81.16 ps=81.16 $ matches XMinp
XMtail tail ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=12 l=8 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ 6 uA, three times the reference

* first stage loads under the output common mode loop
XMloada fa pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ twice the cmfb diode, 3 uA, w/l of 4 to stay saturated on 0.42 V at fast_hot and 1.62 V
XMloadb fb pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMloada

* output stage, fa drives x1p so that C1 from vgn closes the loop
XMoutp x1p fa VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ w/l of 20 reaches 1.3 V at 1.62 V and leaves the loads 0.4 V at fast_hot
XMoutn x1n fb VDD VDD sky130_fd_pr__pfet_01v8_lvt w=30 l=1.5 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16 $ matches XMoutp
XMsinkp x1p ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ 8 uA, four times the reference, above the 6 uA that C1 and the loads need at fast_hot by hand estimate
XMsinkn x1n ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58 $ matches XMsinkp

* miller compensation
XCcp ccp x1p sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ 1.8 pF, loop crossover near 8 MHz
XCcn ccn x1n sky130_fd_pr__cap_mim_m3_1 w=30 l=30 $ matches XCcp
XRzp fa ccp VSS sky130_fd_pr__res_high_po w=1 l=85 $ 28 kOhm puts the zero near the output pole
XRzn fb ccn VSS sky130_fd_pr__res_high_po w=1 l=85 $ matches XRzp

* integrating capacitors
XC1n vgp x1n sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ 60 pF keeps x1 within 0.3 V a side at the lowest R x C
XC1p vgn x1p sky130_fd_pr__cap_mim_m3_1 w=173 l=173 $ matches XC1n

* output common mode sense
XRcmp x1p cms VSS sky130_fd_pr__res_high_po w=1 l=6153 $ 2 MOhm, light enough to keep 70 dB of gain at 0.4 V swing
XRcmn x1n cms VSS sky130_fd_pr__res_high_po w=1 l=6153 $ matches XRcmp
XCcmp x1p cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ 0.4 pF removes the pole of the sense node
XCcmn x1n cms sky130_fd_pr__cap_mim_m3_1 w=14 l=14 $ matches XCcmp

* output common mode amplifier, the sense side feeds the load diode
XMcms pcm cms cm_s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lvt keeps the tail saturated with inputs at 0.9 V
XMcmr pref vcm cm_s VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XMcms
XMcmtail cm_s ib_ota VSS VSS sky130_fd_pr__nfet_01v8 w=6 l=8 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ 3 uA, one and a half times the reference
XMpcm pcm pcm VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half a first stage load at 1.5 uA
XMpref pref pref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matches XMpcm, so both drains sit alike

* wire loads toward gm2 and the summer, estimated
cwx1p x1p VSS 50f
cwx1n x1n VSS 50f
.ends ota1
