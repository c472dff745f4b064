* modulator with its bench sources, shared by the loop and power benches
.include ../design/sabrereadout.sp
.include ../build/delay_chain.sp

.param period={1/512k}

* the strongarm integrates and regenerates from 0.5 ns to about 1.5 ns after the rising edge,
* which steps at the default reltol skip over, so decisions of up to 57 mV came out wrong at
* fast_hot. breakpoints every 0.25 ns from 0.5 ns to 1.25 ns hold the step short there, which
* costs half the time that reltol = 1e-4 did.
Vstep step 0 PULSE(0 1 {period/2+0.5n} 0.25n 0.25n 0.25n {period})
Rstep step 0 1meg
.param vcm_in=0.9

* supplies and references
Vdd VDD 0 {vdd}
Vref vref_source 0 0.9
Rref vref_source VREF 10k

* sensor, 1 kOhm each side
Vinp inp_source 0 {vcm_in+vin/2}
Vinn inn_source 0 {vcm_in-vin/2}
Rinp inp_source INP 1k
Rinn inn_source INN 1k

* clock and reset through 50 Ohm, 1 ns edges
Vclk clk_source 0 PULSE(0 {vdd} {period/2} 1n 1n {period/2-1n} {period})
Rclk clk_source CLK 50
Vrst rst_source 0 PWL(0 0 {4*period+period/4} 0 {4*period+period/4+1n} {vdd})
Rrst rst_source RST_N 50

xdut VDD 0 INP INN VREF CLK RST_N BS sabrereadout

* bitstream load, one kit gate and its wire
xload BS 0 0 VDD VDD bs_load sky130_fd_sc_hd__inv_1
Cwire_bs BS 0 20f
