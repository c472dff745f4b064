export DESIGN_NAME = cycle_counter
include $(dir $(DESIGN_CONFIG))config.mk

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3

# small clock buffers, as in the decimator
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4
