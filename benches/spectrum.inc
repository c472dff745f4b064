* loop with a differential tone about the input common mode, for the spectrum runs outside ci
.include loop_circuit.inc

Vinp inp_source 0 SIN({vcm_in} {amplitude/2} {tone_hz} 0 0 0)
Vinn inn_source 0 SIN({vcm_in} {amplitude/2} {tone_hz} 0 0 180)

* 4 reset cycles, 64 settling cycles, then the record, one more period for its last bit
.tran 2n {(69+cycles)*period} 0 100n
.save v(BS) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

* the netlist's transient runs once, from here, and quit stops batch mode from running it again
.control
set num_threads=1
set filetype=binary
run
write spectrum.raw v(BS) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)
let points = length(time)
echo raw_points = $&points
quit
.endc
