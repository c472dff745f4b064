sabrereadout loop, +50 mV dc input
.param vin=0.05
.include loop_circuit.inc

Vinp inp_source 0 {vcm_in+vin/2}
Vinn inn_source 0 {vcm_in-vin/2}

* 4 reset cycles, 64 settling cycles, 256 measured cycles
* a 100 ns step cap gave the same mean as 20 ns at fast_hot, and no wrong decision, in half the points
.tran 2n {324*period+0.4u} 0 100n
.save v(BS) v(xdut.q1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n) v(xdut.yp) v(xdut.yn)

.meas tran bs_average avg v(BS) from={68*period} to={324*period}
.meas tran mean param='2*bs_average/vdd-1'

* q1 one period later must carry the same 255 bits as BS, so a slip in the chain shows here
.meas tran bs_chain avg v(BS) from={68*period} to={323*period}
.meas tran q1_chain avg v(xdut.q1) from={69*period} to={324*period}
.meas tran chain_slip_bits param='255*(q1_chain-bs_chain)/vdd'

.csparam period={period}
.csparam supply={vdd}

* the netlist's transient runs once, from here, and quit stops batch mode from running it again.
* a par() measure finds no vector after a run from here, so the swings are taken from vectors.
.control
set num_threads=1
run

* peak swings a side over the measured window
let window = (time ge 68*period)*(time le 324*period)
let x1_peak_v = vecmax(abs(v(xdut.x1p) - v(xdut.x1n))*window)/2
let x2_peak_v = vecmax(abs(v(xdut.x2p) - v(xdut.x2n))*window)/2
echo x1_peak_v = $&x1_peak_v
echo x2_peak_v = $&x2_peak_v

* decisions against the sign of y 2 ns before their rising edge, where abs(y) is above 1 mV.
* the edges from 67.5 to 322.5 periods make the 256 bits that BS carries over the measured
* window, and each bit is read from BS a quarter period after the falling edge that takes it.
let y = v(xdut.yp) - v(xdut.yn)
let points = length(time)
let edge = 67.5*period
let wrong = 0
let compared = 0
repeat 256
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
