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

* the dac's supply-dependent current cancels at 1010 and adds up with the tap sum, so the
* psrr is taken at 1010 with 0 V and at 1111 with the +100 mV that balances it
.control
set num_threads=1

* zero state, 1010 at 0 V
alter @Vinn[acphase] = 180
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
let x1_zero_mv = 1000*x1_op
print x1_zero_mv
set zero_sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set zero_sane = 1
end
alter @Vdd[acmag] = 1
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
ac lin 1 1k 1k
set supply_plot = $curplot
let supply_gain = mag(v(x1p) - v(x1n))
alter @Vdd[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
ac lin 1 1k 1k
let signal_gain = mag(v(x1p) - v(x1n))
let psrr_zero = 20*log10(signal_gain/{$supply_plot}.supply_gain)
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
alter @Vdd[acmag] = 1
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
ac lin 1 1k 1k
set supply_plot = $curplot
let supply_gain = mag(v(x1p) - v(x1n))
alter @Vdd[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
ac lin 1 1k 1k
let signal_gain = mag(v(x1p) - v(x1n))
let psrr_half = 20*log10(signal_gain/{$supply_plot}.supply_gain)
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
alter @Vdd[acmag] = 1
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0
ac lin 1 1k 1k
set supply_plot = $curplot
let supply_gain = mag(v(x1p) - v(x1n))
alter @Vdd[acmag] = 0
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
ac lin 1 1k 1k
let signal_gain = mag(v(x1p) - v(x1n))
let psrr_signal = 20*log10(signal_gain/{$supply_plot}.supply_gain)
set signal_plot = $curplot

* figures, each state only with its operating point in range
let psrr_zero = {$zero_plot}.psrr_zero
let psrr_half = {$half_plot}.psrr_half
if $zero_sane eq 1
  echo psrr_zero_db = $&psrr_zero
else
  echo operating point at 1010 outside its range, no psrr figure
end
if $half_sane eq 1
  echo psrr_half_db = $&psrr_half
else
  echo operating point at 1110 outside its range, no psrr figure
end

* the nominal row has no samples, so its figure is judged only in the runs without mismatch
if $signal_sane eq 1
  echo psrr_signal_db = $&psrr_signal
  echo psrr_signal_nominal_db = $&psrr_signal
else
  echo operating point at 1111 outside its range, no psrr figure
end
if $zero_sane eq 1 and $signal_sane eq 1
  let psrr_worst = psrr_signal
  if psrr_zero lt psrr_signal
    let psrr_worst = psrr_zero
  end
  echo psrr_db = $&psrr_worst
end
.endc
.end
