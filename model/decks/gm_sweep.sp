input transconductor transfer with its outputs held at the virtual grounds of the hd3 bench

.include @HEADER@
.include @NETLIST@

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor, 1 kOhm each side, -6 dBFS at 1 kHz in antiphase around 0.9 V
Vdiff vd 0 dc 0 sin(0 50m 1k)
Vin_cm in_cm 0 0.9
Einp inp_source in_cm vd 0 0.5
Einn inn_source in_cm vd 0 -0.5

* the hd3 bench's circuit: gm_input driving ota1, 150 kOhm across each C1
.include @ROOT@/benches/first_integrator.inc
XRdcn vgp x1n 0 sky130_fd_pr__res_high_po w=1 l=461
XRdcp vgn x1p 0 sky130_fd_pr__res_high_po w=1 l=461

* a second gm_input with its own bias and its outputs held at the virtual grounds'
* operating point: its current is the transfer that the model integrates. In the
* circuit above, ota1 must drive 0.64 V into 150 kOhm at 60 mV dc, and its gain at
* that swing puts a distorted error on the virtual grounds, which the transconductor's
* output conductance turns into current. The loop never takes x1 that far, so a dc
* sweep of the circuit above would give the model a third harmonic that belongs to
* the test circuit's resistor, not to the transconductor.
Rref_held vref_source VREF_held 10k
xbias_held VREF_held ib_gm_held ib_ota_held ib_gm2_held iref_held vcm_held vcmvg_held VDD 0 bias
Vdiff_held vd_held 0 dc 0
Einp_held inp_held_source in_cm vd_held 0 0.5
Einn_held inn_held_source in_cm vd_held 0 -0.5
Rinp_held inp_held_source INP_held 1k
Rinn_held inn_held_source INN_held 1k
xgm_held INP_held INN_held vgp_held vgn_held vcmvg_held ib_gm_held VDD 0 gm_input
Vholdp vgp_held 0 0.97
Vholdn vgn_held 0 0.97

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let x1_cm = (v(x1p) + v(x1n))/2
let vg_cm = (v(vgp) + v(vgn))/2
print x1_cm vg_cm
alter Vholdp dc = $&vg_cm
alter Vholdn dc = $&vg_cm

* the sweep needs far tighter tolerances than the default, because the third
* harmonic sits near 1e-4 of the fundamental; the current into the held outputs
* is the current that the transconductor delivers. only the held copy is swept,
* because ota1 at 0.64 V into 150 kOhm stopped the sweep at slow_cold. the sweep
* reaches past full scale, so that the model never holds an input at its edge; each
* point costs about 1.5 s, and 4 mV steps fit the polynomial as well as 2 mV steps.
* abstol of 1e-16 A and vntol of 1e-10 V stopped the sweep at slow_cold, and 1e-14 A with
* 1e-9 V moves no point by more than 1e-14 A, five decades under the third harmonic
option reltol=1e-7 abstol=1e-14 vntol=1e-9

* a first sweep walks out from the operating point, so that the sweep below starts from a
* solved point at its far edge
dc Vdiff_held 0 -@GM_RANGE@ -0.004
dc Vdiff_held -@GM_RANGE@ @GM_RANGE@ 0.004
let i_diff = i(Vholdp) - i(Vholdn)
wrdata @DIR@/gm_input_dc.txt i_diff

.endc
.end
