common mode loops of the first and second integrators, one phase margin for each

* supplies and references
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias

* sensor, 1 kOhm each side
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* first integrator
xgm INP INN vgp vgn vcmvg ib_gm VDD 0 gm_input
xota vgp vgn x1p x1n vcm ib_ota VDD 0 ota1

* dac held at the reset pattern q = 1, 0, 1, 0
xsw VDD 0 VDD 0 0 VDD 0 VDD
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array

* next stages on x1
* gm2's sense pairs see vcm and the output common mode with equal and opposite gain, so a
* source in series with its own vcm pin gives T/(1 + T) of its loop at the output
Vinj_gm2 vcm vcm_gm2 dc 0 ac 0
xgm2 x1p x1n x2p x2n vcm_gm2 ib_gm2 VDD 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer

* 2 MOhm across each C1 gives a dc operating point in this bench alone
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

* each loop is cut where its sense network meets its amplifier input
* the cell's sense elements are opened at run time and these bench copies take their values,
* so every path of the loop runs through the probe
rvgsense_p vgp vgsense 1e12
rvgsense_n vgn vgsense 1e12
Vprobe_vg xgm.vcs vgsense dc 0 ac 0
Iprobe_vg 0 vgsense dc 0 ac 0
rx1sense_p x1p x1sense 1e12
rx1sense_n x1n x1sense 1e12
cx1sense_p x1p x1sense 1e-21
cx1sense_n x1n x1sense 1e-21
Vprobe_x1 xota.cms x1sense dc 0 ac 0
Iprobe_x1 0 x1sense dc 0 ac 0

* a res_high_po at 1 V gives the body temperature factor that the plain copies lack
Vtc tc_top 0 1
XRtc tc_top 0 0 sky130_fd_pr__res_high_po w=1 l=1000

.control
set num_threads=1
op
let x1_op_mv = 1000*(v(x1p) - v(x1n))
print x1_op_mv

let tc_head = @r.xrtc.rhead[resistance]
let tc_factor = (-1/i(Vtc) - tc_head)/@r.xrtc.rbody[resistance]
echo res_temperature_factor = $&tc_factor

* output common mode loop of gm2
alter @Vinj_gm2[acmag] = 1
ac dec 40 10 1g
let gm2_ratio = ((v(x2p) + v(x2n))/2)/(v(vcm_gm2) - v(vcm))
let gm2_loop = gm2_ratio/(1 - gm2_ratio)
let gm2_magnitude = mag(gm2_loop)
let gm2_phase = 180/pi*cph(gm2_loop)
meas ac gm2_unity_hz when gm2_magnitude=1 fall=1
meas ac gm2_phase_at_unity find gm2_phase when gm2_magnitude=1 fall=1
let pm_gm2 = 180 + gm2_phase_at_unity
echo pm_deg = $&pm_gm2
alter @Vinj_gm2[acmag] = 0
setplot op1

* move the sense resistors and capacitors of both loops into the bench copies
let r_value = @r.xgm.xrcmp.rhead[resistance] + tc_factor*@r.xgm.xrcmp.rbody[resistance]
alter @rvgsense_p[resistance] = r_value
let r_value = @r.xgm.xrcmn.rhead[resistance] + tc_factor*@r.xgm.xrcmn.rbody[resistance]
alter @rvgsense_n[resistance] = r_value
let r_value = @r.xota.xrcmp.rhead[resistance] + tc_factor*@r.xota.xrcmp.rbody[resistance]
alter @rx1sense_p[resistance] = r_value
let r_value = @r.xota.xrcmn.rhead[resistance] + tc_factor*@r.xota.xrcmn.rbody[resistance]
alter @rx1sense_n[resistance] = r_value
let c_value = @c.xota.xccmp.c1[capacitance]
alter @cx1sense_p[capacitance] = c_value
let c_value = @c.xota.xccmn.c1[capacitance]
alter @cx1sense_n[capacitance] = c_value
alter @r.xgm.xrcmp.rhead[resistance] = 1e12
alter @r.xgm.xrcmn.rhead[resistance] = 1e12
alter @r.xota.xrcmp.rhead[resistance] = 1e12
alter @r.xota.xrcmn.rhead[resistance] = 1e12
alter @c.xota.xccmp.c1[capacitance] = 1e-21
alter @c.xota.xccmn.c1[capacitance] = 1e-21

* virtual-ground common mode loop of gm_input
alter @Vprobe_vg[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(vgsense)/v(xgm.vcs)
alter @Vprobe_vg[acmag] = 0
alter @Iprobe_vg[acmag] = 1
ac dec 40 100 1g
let current_ratio = -(1 + i(Vprobe_vg))/i(Vprobe_vg)
let loop_gain = (ac2.voltage_ratio*current_ratio - 1)/(ac2.voltage_ratio + current_ratio + 2)
let vg_magnitude = mag(loop_gain)
let vg_phase = 180/pi*cph(loop_gain)
meas ac vg_unity_hz when vg_magnitude=1 fall=1
meas ac vg_phase_at_unity find vg_phase when vg_magnitude=1 fall=1
let pm_vg = 180 + vg_phase_at_unity
echo pm_deg = $&pm_vg
alter @Iprobe_vg[acmag] = 0

* output common mode loop of ota1
alter @Vprobe_x1[acmag] = 1
ac dec 40 100 1g
let voltage_ratio = -v(x1sense)/v(xota.cms)
alter @Vprobe_x1[acmag] = 0
alter @Iprobe_x1[acmag] = 1
ac dec 40 100 1g
let current_ratio = -(1 + i(Vprobe_x1))/i(Vprobe_x1)
let loop_gain = (ac4.voltage_ratio*current_ratio - 1)/(ac4.voltage_ratio + current_ratio + 2)
let x1_magnitude = mag(loop_gain)
let x1_phase = 180/pi*cph(loop_gain)
meas ac x1_unity_hz when x1_magnitude=1 fall=1
meas ac x1_phase_at_unity find x1_phase when x1_magnitude=1 fall=1
let pm_x1 = 180 + x1_phase_at_unity
echo pm_deg = $&pm_x1
.endc
.end
