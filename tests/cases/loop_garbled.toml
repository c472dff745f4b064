# loop design with a broken line, for the fit script tests

[loop]
clock_hz = 512000
band_hz = [10, 1000]
full_scale_v = 0.1
excess_delay_ts = 0.5
k1 = 0.75
k2 = 0.175
ntf_peak_max = 2.5
main_taps = 4

[front_end]
rdeg_ohm = 24950
gm_s = 6.0e-4
c1_f = 30e-12

[second_integrator]
c2_f = 110e-12

[summer]
ra_ohm k1 = = 0.75 [[
