# Decoder through the stock OpenROAD flow

export DESIGN_NAME = decoder
export PLATFORM = sky130hd

export DECODER_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export VERILOG_FILES = $(DECODER_FLOW_DIR)/../rtl/decoder.sv
export SDC_FILE = $(DECODER_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# synthesis for area
# The speed script and the adder map give _4 gates and half adders, which the transistor
# benches then simulate at every step.
export ABC_AREA = 1
export ADDER_MAP_FILE :=

# drives of 1 and 2 only
# Nothing in the decoder needs a strong drive at 4 MHz, and a large cell only adds devices to the
# transistor benches.
export DONT_USE_CELLS += sky130_fd_sc_hd__*_4 sky130_fd_sc_hd__*_6 sky130_fd_sc_hd__*_8 \
  sky130_fd_sc_hd__*_12 sky130_fd_sc_hd__*_16

# timing corners
# ss at 1.60 V and ff at 1.95 V are the kit's nearest views to the 1.62 to 1.98 V supply
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
# The die is wide enough for one met4 and one met5 stripe of the platform grid.
export DIE_AREA = 0 0 60 60
export CORE_AREA = 5 5 55 55
export PLACE_DENSITY = 0.5

# port buffers
# buffer_ports would take the delay buffer clkdlybuf4s15_1, whose slow edges reach the level shifters.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1

# clock tree of one buffer
# The dummy load that balances the leaves only adds current at a 250 ns period, and
# post_cts.tcl then bypasses the leaves.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -buf_list sky130_fd_sc_hd__clkbuf_2 -root_buf sky130_fd_sc_hd__clkbuf_2
export POST_CTS_TCL = $(DECODER_FLOW_DIR)/post_cts.tcl

# run time
export NUM_CORES = 2
export OR_SEED = 1
