sabrereadout loop, +200 mV overload then +50 mV dc input
.param vin=0.05 overload=0.2
.include loop_circuit.inc

* twice full scale up to the release, 100 cycles after reset, then a 1 us ramp to the input
.param release={104*period}
Vinp inp_source 0 PWL(0 {vcm_in+overload/2} {release} {vcm_in+overload/2} {release+1u} {vcm_in+vin/2})
Vinn inn_source 0 PWL(0 {vcm_in-overload/2} {release} {vcm_in-overload/2} {release+1u} {vcm_in-vin/2})

* 4 reset cycles, 100 overload cycles, 64 settling cycles, 256 measured cycles
.tran 2n {424*period+0.4u} 0 100n
.save v(BS) v(xdut.q1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.yp) v(xdut.yn)

.meas tran bs_average avg v(BS) from={168*period} to={424*period}
.meas tran mean param='2*bs_average/vdd-1'

* q1 one period later must carry the same 255 bits as BS, so a slip in the chain shows here
.meas tran bs_chain avg v(BS) from={168*period} to={423*period}
.meas tran q1_chain avg v(xdut.q1) from={169*period} to={424*period}
.meas tran chain_slip_bits param='255*(q1_chain-bs_chain)/vdd'

.csparam period={period}
.csparam supply={vdd}
.csparam release={release}

* the netlist's transient runs once, from here, and quit stops batch mode from running it again.
* a par() measure finds no vector after a run from here, so the swings are taken from vectors.
.control
set num_threads=1
run

* peak swings a side from the end of reset to the release
let window = (time ge 4*period)*(time le release)
let x1_overload_peak_v = vecmax(abs(v(xdut.x1p) - v(xdut.x1n))*window)/2
let x2_overload_peak_v = vecmax(abs(v(xdut.x2p) - v(xdut.x2n))*window)/2
echo x1_overload_peak_v = $&x1_overload_peak_v
echo x2_overload_peak_v = $&x2_overload_peak_v

* recovery ends at the last point where x1 or x2 is above 0.35 V a side, so an excursion
* late in the run counts too, and a run that never leaves the range after the release reads 0
let outside = ((abs(v(xdut.x1p) - v(xdut.x1n)) gt 0.7) + (abs(v(xdut.x2p) - v(xdut.x2n)) gt 0.7)) gt 0
let recovery = (vecmax(time*outside) - release)/period
if recovery lt 0
  let recovery = 0
end
echo recovery_cycles = $&recovery

* decisions against the sign of y as in the dc loop benches, here from the first rising edge
* after reset (4.5 periods) to the last one whose bit is read inside the run (422.5 periods),
* so the overload and the recovery are checked too
let y = v(xdut.yp) - v(xdut.yn)
let points = length(time)
let edge = 4.5*period
let wrong = 0
let compared = 0
repeat 419
  let probe = edge - 2e-9
  let after = floor(mean(time lt probe)*points + 0.5)
  let y_edge = y[after-1] + (y[after] - y[after-1])*(probe - time[after-1])/(time[after] - time[after-1])
  let after = floor(mean(time lt edge + 0.75*period)*points + 0.5)
  let bit = v(bs)[after]
  if abs(y_edge) gt 1e-3
    let compared = compared + 1
    if (y_edge gt 0) ne (bit gt supply/2)
      let wrong = wrong + 1
      let cycle = edge/period
      echo wrong decision at $&cycle periods, y $&y_edge V, bs $&bit V
    end
  end
  let edge = edge + period
end
echo wrong_decisions = $&wrong
echo compared_decisions = $&compared
quit
.endc
.end
