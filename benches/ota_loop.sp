first integrator differential loop, phase margin

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor held at its common mode
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
.include first_integrator.inc

* loop cut at the virtual ground side of each C1
* the cell's integrating capacitors are zeroed at run time and these bench copies take their values,
* so the cut sits between C1 and the amplifier input with nothing of the cell left out
cfbn x1n fbn 1p
cfbp x1p fbp 1p
Vprobe_n vgp fbn dc 0 ac 0
Vprobe_p vgn fbp dc 0 ac 0
Iprobe_n 0 fbn dc 0 ac 0
Iprobe_p 0 fbp dc 0 ac 0

* 2 MOhm dc path in this bench alone, on the return side of the cut
XRdcn fbn x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcp fbp x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

.control
set num_threads=1
op
let x1_op_mv = 1000*(v(x1p) - v(x1n))
print x1_op_mv
let c1n_value = @c.xota.xc1n.c1[capacitance]
let c1p_value = @c.xota.xc1p.c1[capacitance]
echo c1_pf = $&c1n_value $&c1p_value
alter @cfbn[capacitance] = c1n_value
alter @cfbp[capacitance] = c1p_value
alter @c.xota.xc1n.c1[capacitance] = 1e-21
alter @c.xota.xc1p.c1[capacitance] = 1e-21

* voltage injection, differential
alter @Vprobe_n[acmag] = 0.5
alter @Vprobe_p[acmag] = 0.5
alter @Vprobe_p[acphase] = 180
ac dec 40 1k 1g
let voltage_ratio = -(v(fbn) - v(fbp))/(v(vgp) - v(vgn))

* current injection, differential
alter @Vprobe_n[acmag] = 0
alter @Vprobe_p[acmag] = 0
alter @Iprobe_n[acmag] = 0.5
alter @Iprobe_p[acmag] = 0.5
alter @Iprobe_p[acphase] = 180
ac dec 40 1k 1g
let probe_current = i(Vprobe_n) - i(Vprobe_p)
let current_ratio = -(1 + probe_current)/probe_current

* loop gain from the two injections
let loop_gain = (ac1.voltage_ratio*current_ratio - 1)/(ac1.voltage_ratio + current_ratio + 2)
let loop_magnitude = mag(loop_gain)
let loop_phase = 180/pi*cph(loop_gain)
meas ac unity_hz when loop_magnitude=1 fall=1
meas ac phase_at_unity find loop_phase when loop_magnitude=1 fall=1
let pm_value = 180 + phase_at_unity
let low_gain_db = 20*log10(loop_magnitude[0])
echo loop_gain_1khz_db = $&low_gain_db
echo pm_deg = $&pm_value
.endc
.end
