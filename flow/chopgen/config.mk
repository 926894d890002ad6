# Phase generator on the stock sky130hd platform
CHOPGEN_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = chopgen
export DESIGN_NICKNAME = chopgen
export PLATFORM = sky130hd

export VERILOG_FILES = $(abspath $(CHOPGEN_FLOW)/../../rtl/chopgen.sv)
export SDC_FILE = $(CHOPGEN_FLOW)/constraint.sdc

# The flow drops SDC_FILE before the tree is built, and post_cts.tcl reads it again.
export CHOPGEN_SDC = $(SDC_FILE)

# Corners
# At 1.60 V the ss cells are slower at -40 C than at 100 C, and at 1.95 V the ff registers and
# delay cells are faster at -40 C, so both files are at -40 C (routed slacks were 0.4 ns of
# setup and 10 ps of hold worse than with the 100 C files).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.5

# Phase path
export PRE_FLOORPLAN_TCL = $(CHOPGEN_FLOW)/phase_path.tcl
export POST_PDN_TCL = $(CHOPGEN_FLOW)/supplies.tcl

# Divided clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CHOPGEN_FLOW)/post_cts.tcl
