dac tap currents of the extracted array through the steering switches

.include @HEADER@
.include @NETLIST@
@MISMATCH@

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* the other bias outputs feed diodes sized as their blocks' references
XMload_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRload_gm2 ib_gm2 vbn_load 0 sky130_fd_pr__res_high_po w=0.35 l=200
XMload_gm2 vbn_load vbn_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* decisions, every tap high to start
Vq0 q0 0 {vdd}
Vq1 q1 0 {vdd}
Vq2 q2 0 {vdd}
Vq3 q3 0 {vdd}
Vqb0 qb0 0 0
Vqb1 qb1 0 0
Vqb2 qb2 0 0
Vqb3 qb3 0 0

xsw q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array

* virtual grounds at the first integrator's common mode, summing node at 0.9 V
Vvgp vgp 0 @VG_CM@
Vvgn vgn 0 @VG_CM@
Vyp yp 0 0.9
Vyn yn 0 0.9

.control
set num_threads=1
set numdgt=12
let high = @VDD@

* i(V) is the current that the dac pushes into the held node, each tap is read
* from the change when its decision alone goes low
op
let main_base = i(Vvgp) - i(Vvgn)
let comp_base = i(Vyp) - i(Vyn)

alter Vq0 dc = 0
alter Vqb0 dc = $&high
op
let main0_a = (i(Vvgp) - i(Vvgn) - op1.main_base)/2
let comp0_a = (i(Vyp) - i(Vyn) - op1.comp_base)/2
print main0_a comp0_a
alter Vq0 dc = $&high
alter Vqb0 dc = 0

alter Vq1 dc = 0
alter Vqb1 dc = $&high
op
let main1_a = (i(Vvgp) - i(Vvgn) - op1.main_base)/2
let comp1_a = (i(Vyp) - i(Vyn) - op1.comp_base)/2
print main1_a comp1_a
alter Vq1 dc = $&high
alter Vqb1 dc = 0

alter Vq2 dc = 0
alter Vqb2 dc = $&high
op
let main2_a = (i(Vvgp) - i(Vvgn) - op1.main_base)/2
let comp2_a = (i(Vyp) - i(Vyn) - op1.comp_base)/2
print main2_a comp2_a
alter Vq2 dc = $&high
alter Vqb2 dc = 0

alter Vq3 dc = 0
alter Vqb3 dc = $&high
op
let main3_a = (i(Vvgp) - i(Vvgn) - op1.main_base)/2
let comp3_a = (i(Vyp) - i(Vyn) - op1.comp_base)/2
print main3_a comp3_a
alter Vq3 dc = $&high
alter Vqb3 dc = 0
.endc
.end
