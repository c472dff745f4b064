first integrator input-referred noise density with its dac, circuit of the noise bench, in two dac states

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

* reset pattern 1010 with 0 V in, where the tap signs sum to zero and the
* shared reference's noise cancels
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

* every tap at +1 (1111) with full scale in, +100 mV, which the taps balance: the
* reference's noise now adds on all four taps
let inp_signal = 0.9 + @FULL_SCALE@/2
let inn_signal = 0.9 - @FULL_SCALE@/2
alter @Eq1[gain] = 1
alter @Eq3[gain] = 1
alter @Eqb1[gain] = 0
alter @Eqb3[gain] = 0
alter Vinp dc = $&inp_signal
alter Vinn dc = $&inn_signal
op
let x1_signal_op_v = v(x1p) - v(x1n)
print x1_signal_op_v

ac dec 20 10 1k
let gain = mag(v(x1p) - v(x1n))

noise v(x1p, x1n) Vinp dec 20 10 1k 1
setplot noise3
let input_density = onoise_spectrum/ac2.gain
let input_power = integ(input_density^2)
let band_signal_v = sqrt(input_power[length(input_power) - 1])
print band_signal_v
wrdata @DIR@/noise_signal.txt input_density
.endc
.end
