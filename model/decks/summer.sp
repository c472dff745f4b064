summing node resistors and settling with its comparator and compensation switches

.include @HEADER@
.include @NETLIST@

* supply, clock low so the comparator sits in reset
Vdd VDD 0 {vdd}
Vclk CLK 0 0

* integrator outputs, x1p and x2p a little off 0.9 V for the resistor currents
Vx1p x1p 0 dc 1.0 ac 0.5
Vx1n x1n 0 dc 0.9 ac 0.5 180
Vx2p x2p 0 0.8
Vx2n x2n 0 0.9

xsum x1p x1n x2p x2n yp yn 0 summer
xcmp yp yn CLK d db VDD 0 comparator

* compensation switches with their units, decisions at the reset pattern
xsw VDD 0 VDD 0 0 VDD 0 VDD
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches
Vvgp vgp 0 1.0
Vvgn vgn 0 1.0
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array
XMload_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRload_gm2 ib_gm2 vbn_load 0 sky130_fd_pr__res_high_po w=0.35 l=200
XMload_gm2 vbn_load vbn_load 0 0 sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* the compensation units add a small current of their own into yp, so each
* resistor is read from the change between two operating points
op
let ra_base = i(Vx1p)
let rb_base = i(Vx2p)
let yp_base = v(yp)
alter Vx1p dc = 1.1
alter Vx2p dc = 0.7
op
let ra_ohm = -(0.1 - (v(yp) - op1.yp_base))/(i(Vx1p) - op1.ra_base)
let rb_ohm = (0.1 + (v(yp) - op1.yp_base))/(i(Vx2p) - op1.rb_base)
print ra_ohm rb_ohm
alter Vx1p dc = 1.0
alter Vx2p dc = 0.8

* y against x1, x2 held
ac dec 40 10k 100meg
let h = (v(yp) - v(yn))
wrdata @DIR@/summer_ac.txt h
.endc
.end
