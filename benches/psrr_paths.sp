first integrator psrr at 1 kHz split by the supply of each block

* supplies, one for each block, all at vdd
Vbias vdd_bias 0 dc {vdd} ac 0
Vgm vdd_gm 0 dc {vdd} ac 0
Vota vdd_ota 0 dc {vdd} ac 0
Vgates vdd_gates 0 dc {vdd} ac 0
Vswitches vdd_switches 0 dc {vdd} ac 0
Varray vdd_array 0 dc {vdd} ac 0
Vnext vdd_next 0 dc {vdd} ac 0
Vref vref_source 0 0.9

* sensor at +100 mV, the input in antiphase for the signal gain
Vinp inp_source 0 dc 0.95 ac 0
Vinn inn_source 0 dc 0.85 ac 0 180

* first integrator as in first_integrator.inc, each block on its own supply
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg vdd_bias 0 bias

Rinp inp_source INP 1k
Rinn inn_source INN 1k

xgm INP INN gmp gmn vcmvg ib_gm vdd_gm 0 gm_input
Vgmp gmp vgp 0
Vgmn gmn vgn 0
xota vgp vgn x1p x1n vcm ib_ota vdd_ota 0 ota1

* dac at 1111, the high gates on their own supply as the delay chain drives them
Eq0 q0 0 vdd_gates 0 1
Eq1 q1 0 vdd_gates 0 1
Eq2 q2 0 vdd_gates 0 1
Eq3 q3 0 vdd_gates 0 1
Eqb0 qb0 0 vdd_gates 0 0
Eqb1 qb1 0 vdd_gates 0 0
Eqb2 qb2 0 vdd_gates 0 0
Eqb3 qb3 0 vdd_gates 0 0
xsw q0 q1 q2 q3 qb0 qb1 qb2 qb3
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn vdd_switches 0 dac_switches
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vdd_array 0 dac_array

* next stages on x1
xgm2 x1p x1n x2p x2n vcm ib_gm2 vdd_next 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer

* 2 MOhm across each C1 gives the integrator a dc operating point, as in psrr.sp
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

.control
set num_threads=1

* operating point, with the ranges of psrr.sp
op
let x1_op = v(x1p) - v(x1n)
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
let x1_signal_mv = 1000*x1_op
print x1_signal_mv
set sane = 0
if abs(x1_op) lt 0.6 and abs(x1_cm - 0.9) lt 0.2 and abs(vg_cm - 1.0) lt 0.15
  set sane = 1
end

* signal gain
alter @Vinp[acmag] = 0.5
alter @Vinn[acmag] = 0.5
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set signal_plot = $curplot
alter @Vinp[acmag] = 0
alter @Vinn[acmag] = 0

* supply gain of each block, one source at a time
alter @Vbias[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set bias_plot = $curplot
alter @Vbias[acmag] = 0

alter @Vgm[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set gm_plot = $curplot
alter @Vgm[acmag] = 0

alter @Vota[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set ota_plot = $curplot
alter @Vota[acmag] = 0

alter @Vgates[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set gates_plot = $curplot
alter @Vgates[acmag] = 0

alter @Vswitches[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set switches_plot = $curplot
alter @Vswitches[acmag] = 0

alter @Varray[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set array_plot = $curplot
alter @Varray[acmag] = 0

alter @Vnext[acmag] = 1
ac lin 1 1k 1k
let gain = v(x1p) - v(x1n)
set next_plot = $curplot
alter @Vnext[acmag] = 0

* shares referred to the input, phase against the signal gain
* their complex sum is the psrr that psrr.sp prints at 1111
let signal = {$signal_plot}.gain
let share_bias = {$bias_plot}.gain/signal
let share_gm = {$gm_plot}.gain/signal
let share_ota = {$ota_plot}.gain/signal
let share_gates = {$gates_plot}.gain/signal
let share_switches = {$switches_plot}.gain/signal
let share_array = {$array_plot}.gain/signal
let share_next = {$next_plot}.gain/signal
let share_total = share_bias + share_gm + share_ota + share_gates + share_switches + share_array + share_next

let deg = 180/pi
let psrr_bias = -20*log10(mag(share_bias))
let psrr_bias_ph = deg*ph(share_bias)
let psrr_gm = -20*log10(mag(share_gm))
let psrr_gm_ph = deg*ph(share_gm)
let psrr_ota = -20*log10(mag(share_ota))
let psrr_ota_ph = deg*ph(share_ota)
let psrr_gates = -20*log10(mag(share_gates))
let psrr_gates_ph = deg*ph(share_gates)
let psrr_switches = -20*log10(mag(share_switches))
let psrr_switches_ph = deg*ph(share_switches)
let psrr_array = -20*log10(mag(share_array))
let psrr_array_ph = deg*ph(share_array)
let psrr_next = -20*log10(mag(share_next))
let psrr_next_ph = deg*ph(share_next)
let psrr_total = -20*log10(mag(share_total))

if $sane eq 1
  echo psrr_bias_db = $&psrr_bias
  echo psrr_bias_deg = $&psrr_bias_ph
  echo psrr_gm_db = $&psrr_gm
  echo psrr_gm_deg = $&psrr_gm_ph
  echo psrr_ota_db = $&psrr_ota
  echo psrr_ota_deg = $&psrr_ota_ph
  echo psrr_gates_db = $&psrr_gates
  echo psrr_gates_deg = $&psrr_gates_ph
  echo psrr_switches_db = $&psrr_switches
  echo psrr_switches_deg = $&psrr_switches_ph
  echo psrr_array_db = $&psrr_array
  echo psrr_array_deg = $&psrr_array_ph
  echo psrr_next_db = $&psrr_next
  echo psrr_next_deg = $&psrr_next_ph
  echo psrr_total_db = $&psrr_total
else
  echo operating point at 1111 outside its range, no psrr figure
end
.endc
.end
