sabrereadout loop, +50 mV dc input
.param vin=0.05
.include loop_circuit.inc

Vinp inp_source 0 {vcm_in+vin/2}
Vinn inn_source 0 {vcm_in-vin/2}

* 4 reset cycles, 64 settling cycles, 256 measured cycles
* a 100 ns step cap gave the same mean as 20 ns at fast_hot, and no wrong decision, in half the points
.tran 2n {324*period+0.4u} 0 100n
.save v(BS) v(xdut.q1) v(xdut.x1p) v(xdut.x1n) v(xdut.x2p) v(xdut.x2n)

.meas tran bs_average avg v(BS) from={68*period} to={324*period}
.meas tran x1_max max par('v(xdut.x1p)-v(xdut.x1n)') from={68*period} to={324*period}
.meas tran x1_min min par('v(xdut.x1p)-v(xdut.x1n)') from={68*period} to={324*period}
.meas tran x2_max max par('v(xdut.x2p)-v(xdut.x2n)') from={68*period} to={324*period}
.meas tran x2_min min par('v(xdut.x2p)-v(xdut.x2n)') from={68*period} to={324*period}
.meas tran mean param='2*bs_average/vdd-1'
.meas tran x1_peak_v param='max(abs(x1_max),abs(x1_min))/2'
.meas tran x2_peak_v param='max(abs(x2_max),abs(x2_min))/2'

* q1 one period later must carry the same 255 bits as BS, so a slip in the chain shows here
.meas tran bs_chain avg v(BS) from={68*period} to={323*period}
.meas tran q1_chain avg v(xdut.q1) from={69*period} to={324*period}
.meas tran chain_slip_bits param='255*(q1_chain-bs_chain)/vdd'

.control
set num_threads=1
.endc
.end
