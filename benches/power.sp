sabrereadout total power, running loop at +50 mV
.param vin=0.05
.include loop_circuit.inc

Vinp inp_source 0 {vcm_in+vin/2}
Vinn inn_source 0 {vcm_in-vin/2}

* supply current averaged over 32 cycles of normal running, after 36 cycles of start
.tran 2n {68*period+0.4u} 0 20n
.save i(Vdd)
.meas tran supply_current avg i(Vdd) from={36*period} to={68*period}
.meas tran total_uw param='-supply_current*vdd*1e6'

.control
set num_threads=1
.endc
.end
