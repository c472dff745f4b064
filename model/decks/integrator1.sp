first integrator small-signal response, x1 held by a slow servo on the input

.include @HEADER@
.include @NETLIST@

.param swing=0.35

* supplies and reference
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9

* sensor around 0.9 V with the servo correction and the ac drive in series
Vin_cm in_cm 0 0.9
Einp inp_dc in_cm servo 0 0.5
Einn inn_dc in_cm servo 0 -0.5
Vacp inp_source inp_dc dc 0 ac 0.5
Vacn inn_source inn_dc dc 0 ac 0.5 180

.include @ROOT@/benches/first_integrator.inc

* x2 held at 0.9 V as in the ota1 swing bench, because the model carries the second
* integrator itself; left free, x2 follows x1 below 1 Hz and its path back through
* the summer loads x1 with a negative resistance that would count as a negative leak
Vx2p x2p 0 0.9
Vx2n x2n 0 0.9

* test current into the virtual grounds, off until the second ac run
Iinject vgn vgp dc 0 ac 0

* servo with its pole near 1e-16 Hz, so its loop gain stays under 1e-3 down to 1e-5 Hz
Vtarget target 0 0
Bservo servo_error 0 v = -(v(x1p) - v(x1n) - v(target))
Rservo servo_error servo 1e9
Cservo servo 0 1e6

.control
set num_threads=1
set numdgt=12
set wr_singlescale
set wr_vecnames

op
let x1_mv = 1000*(v(x1p) - v(x1n))
let servo_mv = 1000*v(servo)
print x1_mv servo_mv
ac dec 10 1e-5 1e7
let h_real = real(v(x1p) - v(x1n))
let h_imag = imag(v(x1p) - v(x1n))
let a_real = real((v(x1p) - v(x1n))/(v(vgp) - v(vgn)))
let a_imag = imag((v(x1p) - v(x1n))/(v(vgp) - v(vgn)))
wrdata @DIR@/integrator1_input.txt h_real h_imag a_real a_imag

* x1 over i_diff, with i_diff = 2 A from the test current alone
alter @Vacp[acmag] = 0
alter @Vacn[acmag] = 0
alter @Iinject[acmag] = 1
ac dec 10 1e-5 1e7
let z_real = real((v(x1p) - v(x1n))/2)
let z_imag = imag((v(x1p) - v(x1n))/2)
wrdata @DIR@/integrator1_current.txt z_real z_imag
alter @Vacp[acmag] = 0.5
alter @Vacn[acmag] = 0.5
alter @Iinject[acmag] = 0

* ota1 gain with x1 held off centre on both sides
let swing_target = 2*@SWING@
alter Vtarget dc = $&swing_target
op
let x1_high_mv = 1000*(v(x1p) - v(x1n))
print x1_high_mv
ac lin 1 0.01 0.01
let gain_high_db = 20*log10(mag((v(x1p) - v(x1n))/(v(vgp) - v(vgn))))
print gain_high_db

let swing_target = -2*@SWING@
alter Vtarget dc = $&swing_target
op
let x1_low_mv = 1000*(v(x1p) - v(x1n))
print x1_low_mv
ac lin 1 0.01 0.01
let gain_low_db = 20*log10(mag((v(x1p) - v(x1n))/(v(vgp) - v(vgn))))
print gain_low_db
.endc
.end
