first integrator differential input-referred psrr at 1 kHz

* supplies and reference
Vdd VDD 0 dc {vdd} ac 0
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, in antiphase for the signal gain
Vinp inp_source 0 dc 0.9 ac 0
Vinn inn_source 0 dc 0.9 ac 0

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

* supply to differential x1
alter @Vdd[acmag] = 1
ac lin 1 1k 1k
let supply_gain = mag(v(x1p) - v(x1n))

* signal gain in the same bench
alter @Vdd[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
alter @Vinn[acphase] = 180
ac lin 1 1k 1k
let signal_gain = mag(v(x1p) - v(x1n))
let psrr_value = 20*log10(signal_gain/ac1.supply_gain)
let supply_gain_db = 20*log10(ac1.supply_gain)
echo signal_gain_1khz = $&signal_gain
echo supply_to_x1_db = $&supply_gain_db
if $op_sane eq 1
  echo psrr_db = $&psrr_value
else
  echo operating point outside its range, no psrr figure
end
.endc
.end
