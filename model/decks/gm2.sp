second integrator transconductor, transfer over its input range and its integrating capacitance

.include @HEADER@
.include @NETLIST@

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* the other bias outputs feed diodes sized as their blocks' references
XMload_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=20 l=10 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMload_iref iref iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=7

* differential input around 0.9 V
Vdiff vd 0 0
Vin_cm in_cm 0 0.9
Ex1p x1p in_cm vd 0 0.5
Ex1n x1n in_cm vd 0 -0.5

* outputs held at 0.9 V, their currents read
Vx2p x2p 0 dc 0.9 ac 0.5
Vx2n x2n 0 dc 0.9 ac 0.5 180
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD 0 gm2

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

* per-side current, the form in which the loop fit carries gm2
dc Vdiff -0.8 0.8 0.01
let i_out = (i(Vx2p) - i(Vx2n))/2
wrdata @DIR@/gm2_dc.txt i_out

* capacitance across the outputs with x1 at zero, from the current that the
* output sources must supply
ac lin 3 1k 3k
let c2_f = -imag(i(Vx2p) - i(Vx2n))/(4*pi*real(frequency))
let g2_s = -real(i(Vx2p) - i(Vx2n))/2
wrdata @DIR@/gm2_ac.txt c2_f g2_s
.endc
.end
