# loop design without its cases of the kit's R and C, for the fit script tests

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
ra_ohm = 1.5e6
rb_ohm = 1.5e6
node_f = 123e-15

[bias]
vref_v = 0.9
rref_units = 17.5
main_units_per_tap = 1
reference_units = 7

[compensation]
unit_counts = [4, 8, 5, 2]

[checks]
swing_max_v = 0.35
tone_dbfs = -6
tone_hz = 250
dc_v = 0.05
samples = 65536


[kit]
res_ohm = 8317
cap_f = 1.818e-12
