dac array full scale over the reference current

* reference current that the bias generator sets at tt, 0.9 V over 17.5 res_high_po units
.param iref_value=6.184u
.csparam iref_value={iref_value}

Vdd VDD 0 {vdd}
* reference sink with a compliance of about 50 mV, because an ideal sink let ngspice settle
* with iref hundreds of kilovolts below ground in some mismatch samples
Biref iref 0 i={iref_value}*tanh(max(v(iref), 0)/0.05)
xdac iref imp0 imp1 imp2 imp3 imn0 imn1 imn2 imn3 icp0 icp1 icp2 icp3 icn0 icn1 icn2 icn3
+ VDD 0 dac_array

* main outputs at the virtual ground, compensation outputs at the summing node
* the compensation taps hold 19 units of each polarity
Vp0 imp0 0 1.0
Vp1 imp1 0 1.0
Vp2 imp2 0 1.0
Vp3 imp3 0 1.0
Vn0 imn0 0 1.0
Vn1 imn1 0 1.0
Vn2 imn2 0 1.0
Vn3 imn3 0 1.0
Vcp0 icp0 0 0.9
Vcp1 icp1 0 0.9
Vcp2 icp2 0 0.9
Vcp3 icp3 0 0.9
Vcn0 icn0 0 0.9
Vcn1 icn1 0 0.9
Vcn2 icn2 0 0.9
Vcn3 icn3 0 0.9

.control
set num_threads=1
op
let full_scale = (i(vp0) + i(vp1) + i(vp2) + i(vp3)) / iref_value
print full_scale
let full_scale = -(i(vn0) + i(vn1) + i(vn2) + i(vn3)) / iref_value
print full_scale
let comp_unit_source_na = (i(vcp0) + i(vcp1) + i(vcp2) + i(vcp3)) / 19 * 1e9
print comp_unit_source_na
let comp_unit_sink_na = -(i(vcn0) + i(vcn1) + i(vcn2) + i(vcn3)) / 19 * 1e9
print comp_unit_sink_na

* compensation unit over main unit
let comp_ratio = comp_unit_source_na * 1e-9 / ((i(vp0) + i(vp1) + i(vp2) + i(vp3)) / 4)
print comp_ratio
let comp_ratio = comp_unit_sink_na * 1e-9 / (-(i(vn0) + i(vn1) + i(vn2) + i(vn3)) / 4)
print comp_ratio
.endc
.end
