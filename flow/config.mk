export DESIGN_NAME = delay_chain
export PLATFORM = sky130hd

FLOW_DIR := $(patsubst %/,%,$(dir $(DESIGN_CONFIG)))

# the netlist that the loop simulates, from rtl/delay_chain.tcl, in place of the
# flow's own synthesis: its flops are all of one kind behind one clock inverter
export SYNTH_NETLIST_FILES = $(DELAY_CHAIN_NETLIST)
export SDC_FILE = $(FLOW_DIR)/delay_chain.sdc

export DIE_AREA = 0 0 60 60
export CORE_AREA = 10 10 50 50
export PLACE_DENSITY = 0.3

# drive 2 at the ports, as in the project's netlist, because the default pick is a
# delay buffer that gives 0.8 ns edges on the dac switch gates at the slow corner
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# repair at both corners that the routed design is timed at; run_flow.py gives
# SLOW_LIB_FILES and FAST_LIB_FILES, so that its timing reads the same Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
