first integrator hd3, 50 mV peak differential at 1 kHz through 1 kOhm

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, -6 dBFS in antiphase
Vinp inp_source 0 dc 0.9 sin(0.9 25m 1k)
Vinn inn_source 0 dc 0.9 sin(0.9 -25m 1k)

.include first_integrator.inc

* 150 kOhm across each C1 gives the integrator a dc operating point in this bench alone
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=461
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=461

.control
set num_threads=1
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
echo x1_cm_v = $&x1_cm
echo vg_cm_v = $&vg_cm
let x1_op_mv = 1000*x1_op
print x1_op_mv
set op_sane = 0
if abs(x1_op) lt 0.3 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set op_sane = 1
end

* one settling period, then two whole periods for the spectrum
save x1p x1n
tran 0.25u 3m 1m 0.25u
let x1_difference = v(x1p) - v(x1n)
meas tran x1_peak_high max x1_difference
meas tran x1_peak_low min x1_difference
linearize x1_difference
* single-bin fourier sums over exactly two periods, the last sample would repeat the first
let points = length(x1_difference) - 1
let samples = x1_difference[0,points - 1]
let phase = 2*pi*1k*(time[0,points - 1] - time[0])
let fundamental = 2*sqrt(mean(samples*cos(phase))^2 + mean(samples*sin(phase))^2)
let second = 2*sqrt(mean(samples*cos(2*phase))^2 + mean(samples*sin(2*phase))^2)
let third = 2*sqrt(mean(samples*cos(3*phase))^2 + mean(samples*sin(3*phase))^2)
let hd2 = 20*log10(second/fundamental)
let hd3_value = 20*log10(third/fundamental)
echo fundamental_v = $&fundamental
echo hd2_dbc_diagnostic = $&hd2
if $op_sane eq 1
  echo hd3_dbc = $&hd3_value
else
  echo operating point outside its range, no hd3 figure
end
.endc
.end
