first integrator input-referred noise with its dac, 10 Hz to 1 kHz (schematic .noise, an estimate)

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, in antiphase for the signal gain
Vinp inp_source 0 dc 0.9 ac 0.5
Vinn inn_source 0 dc 0.9 ac 0.5 180

.include first_integrator.inc

* 2 MOhm across each C1 gives the integrator a dc operating point in this bench alone
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

* the shared dac reference cancels at 1010 and adds up with the tap sum, so the noise is
* taken at 1010 with 0 V, at 1110 with +50 mV and at 1111 with the +100 mV that balances it
.control
set num_threads=1
op

* zero state, 1010 at 0 V
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
let x1_zero_mv = 1000*x1_op
print x1_zero_mv
set zero_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set zero_sane = 1
end
ac dec 20 10 1k
set gain_plot = $curplot
let gain = mag(v(x1p) - v(x1n))
let gain_zero = gain[length(gain) - 1]
print gain_zero
noise v(x1p, x1n) Vinp dec 20 10 1k 1
setplot previous
let input_density = onoise_spectrum/{$gain_plot}.gain
let input_power = integ(input_density^2)
let vn_zero = 1e6*sqrt(input_power[length(input_power) - 1])
set zero_plot = $curplot

* half state, 1110 at +50 mV
alter @Eq1[gain] = 1
alter @Eqb1[gain] = 0
alter @Vinp[dc] = 0.925
alter @Vinn[dc] = 0.875
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
let x1_half_mv = 1000*x1_op
print x1_half_mv
set half_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set half_sane = 1
end
ac dec 20 10 1k
set gain_plot = $curplot
let gain = mag(v(x1p) - v(x1n))
noise v(x1p, x1n) Vinp dec 20 10 1k 1
setplot previous
let input_density = onoise_spectrum/{$gain_plot}.gain
let input_power = integ(input_density^2)
let vn_half = 1e6*sqrt(input_power[length(input_power) - 1])
set half_plot = $curplot

* signal state, 1111 at +100 mV
alter @Eq3[gain] = 1
alter @Eqb3[gain] = 0
alter @Vinp[dc] = 0.95
alter @Vinn[dc] = 0.85
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
let x1_signal_mv = 1000*x1_op
print x1_signal_mv
set signal_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set signal_sane = 1
end
ac dec 20 10 1k
set gain_plot = $curplot
let gain = mag(v(x1p) - v(x1n))
let gain_signal = gain[length(gain) - 1]
print gain_signal
noise v(x1p, x1n) Vinp dec 20 10 1k 1
set contribution_plot = $curplot
setplot previous
let input_density = onoise_spectrum/{$gain_plot}.gain
let input_power = integ(input_density^2)
let vn_signal = 1e6*sqrt(input_power[length(input_power) - 1])

* figures, each state only with its operating point in range
let vn_zero = {$zero_plot}.vn_zero
let vn_half = {$half_plot}.vn_half
if $zero_sane eq 1
  echo vn_zero_uv = $&vn_zero
else
  echo operating point at 1010 outside its range, no noise figure
end
if $half_sane eq 1
  echo vn_half_uv = $&vn_half
else
  echo operating point at 1110 outside its range, no noise figure
end
if $signal_sane eq 1
  echo vn_signal_uv = $&vn_signal
else
  echo operating point at 1111 outside its range, no noise figure
end
if $zero_sane eq 1 and $signal_sane eq 1
  let vn_worst = vn_signal
  if vn_zero gt vn_signal
    let vn_worst = vn_zero
  end
  let vn_ratio = vn_signal/vn_zero
  echo vn_uv = $&vn_worst
  echo vn_signal_ratio = $&vn_ratio
end

* contributions in the signal state at the output, integrated over the band
setplot $contribution_plot
print all
.endc
.end
