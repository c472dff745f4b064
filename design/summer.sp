* summing node
.subckt summer x1p x1n x2p x2n yp yn VSS

* minimum width, so the poly's own capacitance keeps y settling under 100 ns
* Ra is twice Rb, which weights x2 up and lets gm2 run at half the swing
XRap x1p yp VSS sky130_fd_pr__res_high_po w=0.35 l=3012 $ 3 MOhm
XRan x1n yn VSS sky130_fd_pr__res_high_po w=0.35 l=3012 $ matches XRap
XRbp x2p yp VSS sky130_fd_pr__res_high_po w=0.35 l=1506 $ 1.5 MOhm
XRbn x2n yn VSS sky130_fd_pr__res_high_po w=0.35 l=1506 $ matches XRbp

* wire loads toward the comparator and the compensation taps, estimated
cwyp yp VSS 20f
cwyn yn VSS 20f
.ends summer
