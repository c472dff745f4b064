sabrereadout total power, running loop at +50 mV with the decimator on its outputs
.param vin=0.05
.include modulator_circuit.inc
.include ../build/decimator.sp

Vinp inp_source 0 {vcm_in+vin/2}
Vinn inn_source 0 {vcm_in-vin/2}

* decimator on BS and STROBE in place of the loop benches' stand-in loads, from its own supply
Vdd_logic VDD_LOGIC 0 {vdd}
Cwire_bs BS 0 20f
Cwire_strobe STROBE 0 20f

* one clock buffer on the logic supply stands in for the decimator's clock tree, so that its
* 141 clock pins are charged from VDD_LOGIC rather than from the bench's clock source
xclock_root CLK 0 0 VDD_LOGIC VDD_LOGIC clk_logic sky130_fd_sc_hd__clkbuf_8
xdecimator clk_logic RST_N BS STROBE
+ dout0 dout1 dout2 dout3 dout4 dout5 dout6 dout7 dout8 dout9
+ dout10 dout11 dout12 dout13 dout14 dout15 dout16 dout17 dout18 dout19 dvalid
+ VDD_LOGIC 0 decimator

* supply currents averaged over 32 cycles of normal running, after 36 cycles of start. the word
* strobe reaches the decimator at the rising edge 67 periods in, so one comb update falls inside
* the window, which counts the word-rate share twice; that share is about 40 nW
.tran 2n {68*period+0.4u} 0 100n
.save i(Vdd) i(Vdd_logic)
.meas tran analog_current avg i(Vdd) from={36*period} to={68*period}
.meas tran logic_current avg i(Vdd_logic) from={36*period} to={68*period}
.meas tran analog_uw param='-analog_current*vdd*1e6'
.meas tran logic_uw param='-logic_current*vdd*1e6'
.meas tran total_uw param='analog_uw+logic_uw'

* the decimator brings about 47,000 equations, which KLU solves in half the time of the default
* solver. a 100 ns step cap gave the same analog power as 20 ns
.options klu

.control
set num_threads=1
.endc
.end
