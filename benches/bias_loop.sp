bias generator regulation loop, phase margin with its real loads

.param vref_value=0.9

* supply, reference through 10 kOhm with the ac drive at its source
Vdd VDD 0 {vdd}
Vref vref_source 0 dc {vref_value} ac 1
Rvref vref_source VREF 10k

* sensor held at its common mode through 1 kOhm
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* bias and dac, the switches held in the reset state 1 0 1 0 of the delay chain
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array
xsw VDD 0 VDD 0 0 VDD 0 VDD
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches

* loads of the references and bias currents
xgm INP INN vgp vgn vcmvg ib_gm VDD 0 gm_input
xota vgp vgn x1p x1n vcm ib_ota VDD 0 ota1
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer

* 2 MOhm across each C1 gives the first integrator a dc operating point
XRdcp vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcn vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

.save v(VREF) v(vcm)

.control
set num_threads=1
op
let vcm_op = v(vcm)
print vcm_op

* the amplifier compares vcm with VREF directly, so the loop has unity feedback
* and its loop gain is T = H / (1 - H) with H = vcm / VREF
ac dec 40 10 100meg
let closed = v(vcm)/v(VREF)
let loop_gain = closed/(1 - closed)
let loop_mag = mag(loop_gain)
let loop_phase = 180 + 180/pi*cph(loop_gain)
meas ac loop_dc_gain find loop_mag at=10
meas ac loop_ugf when loop_mag=1 fall=1
meas ac pm_deg find loop_phase at=loop_ugf
.endc
.end
