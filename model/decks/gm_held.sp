input transconductor in the hd3 transient with its outputs held at the virtual grounds of the hd3 bench

.include @HEADER@
.include @NETLIST@

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, the hd3 bench's tone in antiphase around 0.9 V
Vdiff vd 0 dc 0 sin(0 @HD3_AMPLITUDE@ 1k)
Vin_cm in_cm 0 0.9
Einp inp_source in_cm vd 0 0.5
Einn inn_source in_cm vd 0 -0.5
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* transconductor with its own bias, outputs held where the hd3 bench's circuit puts them
Rref vref_source VREF 10k
xbias VREF ib_gm ib_ota ib_gm2 iref vcm vcmvg VDD 0 bias
xgm INP INN vgp vgn vcmvg ib_gm VDD 0 gm_input
Vholdp vgp 0 @VG_CM@
Vholdn vgn 0 @VG_CM@

.control
set num_threads=1

* same transient and tolerances as gm_input.sp, so that the two differ only in the virtual
* grounds, which ota1 moves there with its error at 0.53 V of x1
option reltol=1e-3 abstol=1e-12 vntol=1e-6
save vholdp#branch vholdn#branch
tran 0.25u 3m 1m 0.25u
let held_current = i(Vholdp) - i(Vholdn)
linearize held_current
let points = length(held_current) - 1
let phase = 2*pi*1k*(time[0,points - 1] - time[0])
let samples = held_current[0,points - 1]
let fundamental_held = 2*sqrt(mean(samples*cos(phase))^2 + mean(samples*sin(phase))^2)
let third = 2*sqrt(mean(samples*cos(3*phase))^2 + mean(samples*sin(3*phase))^2)
let hd3_held_dbc = 20*log10(third/fundamental_held)
print fundamental_held hd3_held_dbc
.endc
.end
