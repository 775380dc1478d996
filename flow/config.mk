# wf_ctrl on sky130hd

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
KIT_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = wf_ctrl
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/wf_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Leave adders to ABC
# Mapped half adders hide the vote count's compare from ABC and put four
# adder stages on the half-cycle path into the trim registers.
export ADDER_MAP_FILE :=

# Repair at the slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export SETUP_SLACK_MARGIN = 0.2
export HOLD_SLACK_MARGIN = 0.1

# Repair after the tree in our own hook
# SDC_FILE is gone by the time the hook runs, so the SDC goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export WF_CTRL_SDC = $(SDC_FILE)

# Build a tree for the gated clock only
# The clk port drives the therm registers and the clock gate without a
# buffer, because therm's latency comes off every half-cycle path from therm
# into the calibration registers. Latency balancing and dummy loads would only
# add delay to the paths from those registers to the slices.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay -dont_use_dummy_load \
  -clk_nets gated_clk -sink_clustering_size 40 -sink_clustering_max_diameter 100 \
  -buf_list {sky130_fd_sc_hd__clkbuf_4 sky130_fd_sc_hd__clkbuf_8} -root_buf sky130_fd_sc_hd__clkbuf_8

# Buffer the inputs only
# Each output register drives its port itself. An output buffer costs about
# 0.25 ns at ss on the trim and cal_en paths, and each port drives only one
# kit buf_2 in the macro.
export BUFFER_PORTS_ARGS = -inputs

# Floorplan
export CORE_UTILIZATION = 55
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 2
export PLACE_DENSITY = 0.60
