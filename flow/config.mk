# KOHO-TICK control logic in the stock flow

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export DESIGN_NAME = kt_ctrl
export DESIGN_NICKNAME = kt_ctrl
export PLATFORM = ihp-sg13g2

# place the netlist that the transistor benches simulate
# make rtl writes it and its SPICE from one Yosys run, so the flow takes it
# as it is instead of synthesising rtl/kt_ctrl.sv again.
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/rtl/kt_ctrl.v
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

# keep every cell on its master and every connection
# The flow adds no port, hold or repair buffer, resizes nothing and leaves
# the ties alone. The floorplan hook marks every cell and signal net do not
# touch, which also holds the repair steps that cannot be switched off.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1
export SKIP_REPAIR_TIE_FANOUT = 1
export GPL_TIMING_DRIVEN = 0
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1

# keep CTS off the phase
# CMP clocks the two latches through u_phase, and CTS would otherwise build
# a tree on the phase net and on the nets after it.
export PRE_CTS_TCL = $(FLOW_DIR)/skip_clock_trees.tcl

# routing grid on the cells' pitch
export MAKE_TRACKS = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
