second integrator transconductor, incremental gm over input and output swing

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* the other bias outputs feed diodes sized as their blocks' references
XMload_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_ota ib_ota ib_ota 0 0 sky130_fd_pr__nfet_01v8 w=2.17 l=8 ad=0.63 as=0.63 pd=4.92 ps=4.92
XMload_iref iref iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=7

* differential input around 0.9 V, swing a side
.param swing=0.35
Vswing swing_level 0 {swing}
Vdiff vd 0 0
Vin_cm in_cm 0 0.9
Ex1p x1p in_cm vd 0 0.5
Ex1n x1n in_cm vd 0 -0.5

* outputs held, their currents read
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* supply current read on its own
Vsupply VDD vdd_gm2 0
xgm2 x1p x1n x2p x2n vcm ib_gm2 vdd_gm2 0 gm2

.control
set num_threads=1

* gm over the input sweep, outputs at 0.9 V
save all @m.xgm2.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat] @m.xgm2.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
dc Vdiff -0.8 0.8 0.005
let vd_high = 2*v(swing_level)[0]
let vd_low = -vd_high
let i_out = (i(Vx2p) - i(Vx2n))/2
let gm = deriv(i_out)
meas dc gm_zero find gm at=0
meas dc gm_plus find gm at=$&vd_high
meas dc gm_minus find gm at=$&vd_low
meas dc supply_current find i(Vsupply) at=0
let gm2_value = 1e6*gm_zero
let ratio_plus = gm_plus/gm_zero
let ratio_minus = gm_minus/gm_zero
let supply_value = 1e6*supply_current
echo gm2_us = $&gm2_value
echo gm_ratio = $&ratio_plus
echo gm_ratio = $&ratio_minus
echo supply_ua = $&supply_value

* tail sinks at full swing, the side with the low gate is the one at risk
let margin_n = v(xgm2.s2) - @m.xgm2.xmt2_1.msky130_fd_pr__nfet_01v8[vdsat]
let margin_p = v(xgm2.s1) - @m.xgm2.xmt1_1.msky130_fd_pr__nfet_01v8[vdsat]
meas dc drain_low find v(xgm2.s2) at=$&vd_high
meas dc margin_low find margin_n at=$&vd_high
meas dc drain_high find v(xgm2.s1) at=$&vd_low
meas dc margin_high find margin_p at=$&vd_low
let drain_mv = 1000*drain_low
let margin_mv = 1000*margin_low
echo tail_drain_mv = $&drain_mv
echo tail_margin_mv = $&margin_mv
let drain_mv = 1000*drain_high
let margin_mv = 1000*margin_high
echo tail_drain_mv = $&drain_mv
echo tail_margin_mv = $&margin_mv

* gm at zero input with x2 held off centre by the same swing, both ways round
let x2_high = 0.9 + v(swing_level)[0]
let x2_low = 0.9 - v(swing_level)[0]
alter Vx2p dc = $&x2_high
alter Vx2n dc = $&x2_low
dc Vdiff -0.02 0.02 0.005
let i_out = (i(Vx2p) - i(Vx2n))/2
let gm = deriv(i_out)
meas dc gm_x2p_high find gm at=0
let ratio = gm_x2p_high/dc1.gm_zero
echo out_ratio = $&ratio

alter Vx2p dc = $&dc1.x2_low
alter Vx2n dc = $&dc1.x2_high
dc Vdiff -0.02 0.02 0.005
let i_out = (i(Vx2p) - i(Vx2n))/2
let gm = deriv(i_out)
meas dc gm_x2p_low find gm at=0
let ratio = gm_x2p_low/dc1.gm_zero
let x2_check = 1000*(v(x2p)[0] - v(x2n)[0])
echo out_ratio = $&ratio
echo x2_held_mv = $&x2_check
.endc
.end
