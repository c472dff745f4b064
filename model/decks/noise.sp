first integrator input-referred noise density with its dac, circuit of the noise bench

.include @HEADER@
.include @NETLIST@

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, in antiphase for the signal gain
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac 0.5 180

.include @ROOT@/benches/first_integrator.inc

* 2 MOhm across each C1 gives the integrator a dc operating point
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let x1_op_v = v(x1p) - v(x1n)
print x1_op_v

ac dec 20 10 1k
let gain = mag(v(x1p) - v(x1n))

noise v(x1p, x1n) Vinp dec 20 10 1k 1
setplot noise1
let input_density = onoise_spectrum/ac1.gain
let input_power = integ(input_density^2)
let band_v = sqrt(input_power[length(input_power) - 1])
print band_v
wrdata @DIR@/noise.txt input_density
.endc
.end
