first integrator input offset, the dc input that nulls x1

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, INP swept about the 0.9 V common mode
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9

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
echo x1_cm_v = $&x1_cm
echo vg_cm_v = $&vg_cm
let x1_op_mv = 1000*x1_op
print x1_op_mv
set op_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set op_sane = 1
end

* bisection over +-40 mV, then two secant steps inside the last bracket, a fixed count of operating points
* control variables carry the values, because each op opens a new plot
set input_low = -40e-3
set input_high = 40e-3
set x1_low = -1
set x1_high = 1
repeat 11
  let input_middle = ($input_low + $input_high)/2
  set input_try = $&input_middle
  alter @Vinp[dc] = 0.9 + $input_try
  op
  let x1_value = v(x1p) - v(x1n)
  if x1_value gt 0
    set input_high = $input_try
    set x1_high = $&x1_value
  else
    set input_low = $input_try
    set x1_low = $&x1_value
  end
end
repeat 2
  let input_next = $input_low - $x1_low*($input_high - $input_low)/($x1_high - $x1_low)
  set input_try = $&input_next
  alter @Vinp[dc] = 0.9 + $input_try
  op
  let x1_value = v(x1p) - v(x1n)
  if x1_value gt 0
    set input_high = $input_try
    set x1_high = $&x1_value
  else
    set input_low = $input_try
    set x1_low = $&x1_value
  end
end
let x1_residual_uv = 1e6*x1_value
print x1_residual_uv
let vos_value = 1000*$input_try
* a null outside the range leaves x1 far from zero
if abs(x1_value) gt 1e-3
  set op_sane = 0
end
if $op_sane eq 1
  echo vos_mv = $&vos_value
else
  echo operating point outside its range, no offset figure
end
.endc
.end
