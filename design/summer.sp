* summing node
.subckt summer x1p x1n x2p x2n yp yn VSS

* 1.5 MOhm each at minimum width, so the poly's own capacitance keeps y settling near 60 ns
XRap x1p yp VSS sky130_fd_pr__res_high_po w=0.35 l=1506
XRan x1n yn VSS sky130_fd_pr__res_high_po w=0.35 l=1506
XRbp x2p yp VSS sky130_fd_pr__res_high_po w=0.35 l=1506
XRbn x2n yn VSS sky130_fd_pr__res_high_po w=0.35 l=1506

* wire loads toward the comparator and the compensation taps, estimated
cwyp yp VSS 20f
cwyn yn VSS 20f
.ends summer
