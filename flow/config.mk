export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# the project's own netlist from rtl/DESIGN.tcl, in place of the flow's synthesis, so that the
# layout holds the cells that the loop and power benches simulate
export SYNTH_NETLIST_FILES = $(DESIGN_NETLIST)
export SDC_FILE = $(FLOW_DIR)/$(DESIGN_NAME).sdc

# drive 2 at the ports, as in the project's netlists, because the default pick is a
# delay buffer that gives 0.8 ns edges on the dac switch gates at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair at both corners that the routed design is timed at; run_flow.py gives
# SLOW_LIB_FILES and FAST_LIB_FILES, so that its timing reads the same Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
