export DESIGN_NAME = decimator
include $(dir $(DESIGN_CONFIG))config.mk

# 7,700 um2 of cells from synthesis, about 40% of the core
export DIE_AREA = 0 0 160 160
export CORE_AREA = 10 10 150 150
export PLACE_DENSITY = 0.55

# small clock buffers are plenty at 512 kHz. the default picks clkbuf_16 throughout, which in
# the decimator's tree took 1.3 uW more at tt by report_power
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
