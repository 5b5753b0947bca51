# KOHO-TICK control logic in the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = kt_ctrl
export DESIGN_NICKNAME = kt_ctrl
export PLATFORM = ihp-sg13g2

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(PROJECT_DIR)/rtl/kt_ctrl.sv
export SDC_FILE = $(FLOW_DIR)/kt_ctrl.sdc

# both Liberty corners in every timing step
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
# The die leaves room for the platform's TopMetal rings around the core.
export DIE_AREA = 0 0 120 120
export CORE_AREA = 17.5 17.5 102.5 102.5
export PLACE_DENSITY = 0.4

# keep the break-before-make delay cells and the clock buffer
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/release_clock_buffers.tcl

# clock tree within the Liberty fanout limit of 8
# Only the counter clock gets a tree. Traced from CMP, the tree builder
# also takes the phase nets round the break-before-make loop and crashes
# while it balances their latency.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
  -sink_clustering_size 8 -distance_between_buffers 100 -clk_nets count_clock
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
