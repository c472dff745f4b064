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

.control
set num_threads=1
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
echo x1_op_v = $&x1_op
echo x1_cm_v = $&x1_cm
echo vg_cm_v = $&vg_cm
let x1_op_mv = 1000*x1_op
print x1_op_mv
* a rail or an unbalanced loop at the operating point would void the estimate
set op_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set op_sane = 1
end

* signal gain at the same frequencies as the noise
ac dec 20 10 1k
let gain = mag(v(x1p) - v(x1n))
let gain_1k = gain[length(gain) - 1]
print gain_1k

noise v(x1p, x1n) Vinp dec 20 10 1k 1
setplot noise1
let input_density = onoise_spectrum/ac1.gain
let input_power = integ(input_density^2)
let vn = sqrt(input_power[length(input_power) - 1])
let vn_uv_value = 1e6*vn
if $op_sane eq 1
  echo vn_uv = $&vn_uv_value
else
  echo operating point outside its range, no noise figure
end

* contributions at the output, integrated over the band
setplot noise2
print all
.endc
.end
