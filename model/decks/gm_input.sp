input transconductor hd3 on the first-integrator circuit of the hd3 bench

.include @HEADER@
.include @NETLIST@

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, the hd3 bench's tone (25 mV a side at 1 kHz) in antiphase around 0.9 V
Vdiff vd 0 dc 0 sin(0 @HD3_AMPLITUDE@ 1k)
Vin_cm in_cm 0 0.9
Einp inp_source in_cm vd 0 0.5
Einn inn_source in_cm vd 0 -0.5

* the hd3 bench's circuit: gm_input driving ota1, 150 kOhm across each C1
.include @ROOT@/benches/first_integrator.inc
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=461
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=461

.control
set num_threads=1

op
let vg_cm = (v(vgp) + v(vgn))/2
print vg_cm

* hd3 transient exactly as the hd3 bench runs it, on the hd3 bench's circuit. The
* transconductor's output current is what the model's polynomial stands for, so its
* third harmonic is the figure set beside the model's; x1's also holds what ota1 and
* the 150 kOhm resistors add at 0.53 V of swing, which the loop does not reach
option reltol=1e-3 abstol=1e-12 vntol=1e-6
save x1p x1n vgmp#branch vgmn#branch
tran 0.25u 3m 1m 0.25u
let x1_difference = v(x1p) - v(x1n)
let gm_current = i(Vgmp) - i(Vgmn)
linearize x1_difference gm_current
let points = length(x1_difference) - 1
let phase = 2*pi*1k*(time[0,points - 1] - time[0])
let samples = gm_current[0,points - 1]
let fundamental_a = 2*sqrt(mean(samples*cos(phase))^2 + mean(samples*sin(phase))^2)
let third = 2*sqrt(mean(samples*cos(3*phase))^2 + mean(samples*sin(3*phase))^2)
let hd3_dbc = 20*log10(third/fundamental_a)
let samples = x1_difference[0,points - 1]
let fundamental = 2*sqrt(mean(samples*cos(phase))^2 + mean(samples*sin(phase))^2)
let third = 2*sqrt(mean(samples*cos(3*phase))^2 + mean(samples*sin(3*phase))^2)
let hd3_x1_dbc = 20*log10(third/fundamental)
print fundamental_a fundamental hd3_dbc hd3_x1_dbc
.endc
.end
