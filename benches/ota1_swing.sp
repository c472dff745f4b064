first integrator amplifier, open-loop gain with x1 held off centre

.param swing=0.35

* supply and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* the bias outputs of gm_input and the dac feed diodes sized as their references
XMload_gm ib_gm ib_gm 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=10 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMload_iref iref iref VDD VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=20 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=7

* amplifier and its loads, x2 held at 0.9 V in place of its integrating swing
xota vgp vgn x1p x1n vcm ib_ota VDD 0 ota1
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* inputs around the virtual-ground common mode, with the ac drive in series
Einp vgp_dc vcmvg servo 0 0.5
Einn vgn_dc vcmvg servo 0 -0.5
Vacp vgp vgp_dc dc 0 ac 0.5
Vacn vgn vgn_dc dc 0 ac 0.5 180

* dc servo that holds x1 at its target
* its low-pass corner sits near 1e-10 Hz, so the loop is open at the 1 Hz read point
Vtarget target 0 {2*swing}
Bservo servo_error 0 v = -1000*(v(x1p) - v(x1n) - v(target))
Rservo servo_error servo 1e9
Cservo servo 0 1

.control
set num_threads=1

op
let x1_mv = 1000*(v(x1p) - v(x1n))
echo x1_high_mv = $&x1_mv
ac lin 1 1 1
let gain = mag(v(x1p) - v(x1n))
let gain_value = 20*log10(gain)
echo gain_db = $&gain_value

setplot op1
let low_target = -v(target)
alter Vtarget dc = $&low_target
op
let x1_mv = 1000*(v(x1p) - v(x1n))
echo x1_low_mv = $&x1_mv
ac lin 1 1 1
let gain = mag(v(x1p) - v(x1n))
let gain_value = 20*log10(gain)
echo gain_db = $&gain_value

setplot op1
alter Vtarget dc = 0
ac dec 10 0.1 10
let gain = mag(v(x1p) - v(x1n))
meas ac gain_centre find gain at=1
meas ac gain_decade_below find gain at=0.1
let centre_db = 20*log10(gain_centre)
let droop_db = 20*log10(gain_centre/gain_decade_below)
echo gain_centre_db = $&centre_db
echo gain_droop_db = $&droop_db
.endc
.end
