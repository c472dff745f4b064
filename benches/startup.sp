bias generator start-up from a 10 us supply ramp

.param vref_value=0.9
.param ramp=10u

* supply ramp, the dc value serves the operating point that sets the tail target
Vdd VDD 0 dc {vdd} pwl(0 0 {ramp} {vdd})
Vref vref_source 0 {vref_value}
Rvref vref_source VREF 10k

* sensor held at its common mode through 1 kOhm
Vinp inp_source 0 0.9
Vinn inn_source 0 0.9
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* bias and dac, iref read through a 0 V source
xbias VREF ib_gm ib_ota ib_gm2 iref_sink vcm vcmvg VDD 0 bias
Viref iref iref_sink 0
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array

* switches in the reset state 1 0 1 0 of the delay chain, their gates ramp with the supply
xsw VDD 0 VDD 0 0 VDD 0 VDD
+ imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ vgp vgn yp yn VDD 0 dac_switches

* loads, with their common-mode loops
xgm INP INN vgp vgn vcmvg ib_gm VDD 0 gm_input
xota vgp vgn x1p x1n vcm ib_ota VDD 0 ota1
xgm2 x1p x1n x2p x2n vcm ib_gm2 VDD 0 gm2
xsum x1p x1n x2p x2n yp yn 0 summer

* 2 MOhm across each C1 gives the first integrator a dc operating point
XRdcp vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=6150
XRdcn vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=6150

* copy of Rref, 17.5 units across the reference voltage, gives VREF/Rref at this corner
Vcopy copy_top 0 {vref_value}
XRcopy1 copy_top copy1 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy2 copy1 copy2 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy3 copy2 copy3 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy4 copy3 copy4 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy5 copy4 copy5 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy6 copy5 copy6 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy7 copy6 copy7 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy8 copy7 copy8 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy9 copy8 copy9 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy10 copy9 copy10 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy11 copy10 copy11 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy12 copy11 copy12 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy13 copy12 copy13 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy14 copy13 copy14 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy15 copy14 copy15 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy16 copy15 copy16 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy17 copy16 copy17 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy18a copy17 0 0 sky130_fd_pr__res_high_po w=2 l=50
XRcopy18b copy17 0 0 sky130_fd_pr__res_high_po w=2 l=50

.save i(Viref) i(Vcopy) v(xgm.tail_p) v(VDD)

.control
set num_threads=1

* tail target from the operating point at full supply. 0.1 V to 0.4 V on the 10 kOhm tail
* resistor spans 10 uA to 40 uA around the 20 uA design, so an operating point stuck at zero
* current gives no target
* the supply is held flat for the operating point, because when newton and stepping fail
* ngspice falls back to a transient from the waveform's value at time zero, which is 0 V.
* an operating point off the supply gives no target either.
let supply = @vdd[dc]
let ramp_wave = @vdd[pwl]
let ramp_end = ramp_wave[2]
set supply_v = "$&supply"
set ramp_end_v = "$&ramp_end"
alter @vdd[pwl] = [ 0 $supply_v 1 $supply_v ]
op
let tail_target = v(xgm.tail_p)
if abs(v(VDD) - $supply_v) > 1e-3
  let tail_target = 0
end
print tail_target
set tail_target_v = "$&tail_target"

alter @vdd[pwl] = [ 0 0 $ramp_end_v $supply_v ]

* gear integration, because the trapezoidal rule leaves a displacement current ringing on the
* dac's large gate node long after the ramp, which read as a 1.2 % error of iref at slow_cold
option method=gear
tran 0.1u 100u
let iref_target = -i(Vcopy)
let iref_error = abs(i(Viref)/iref_target - 1)
let tail_error = abs(v(xgm.tail_p)/$tail_target_v - 1)
meas tran iref_error_end find iref_error at=99u
meas tran tail_error_end find tail_error at=99u

* a time is given only when both currents end inside their bands
if ($tail_target_v > 0.1) & ($tail_target_v < 0.4) & (iref_error_end < 0.01) & (tail_error_end < 0.03)
  meas tran iref_settle when iref_error=0.01 cross=last
  meas tran tail_settle when tail_error=0.03 cross=last
  let later = iref_settle
  if tail_settle > iref_settle
    let later = tail_settle
  end
  * time after the end of the ramp, zero when both settle during it
  let time_us = (later - 10e-6)*1e6
  if time_us < 0
    let time_us = 0
  end
  print time_us
end
.endc
.end
