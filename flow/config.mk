export DESIGN_NAME = pamsd_test
export PLATFORM = sky130hd

export VERILOG_FILES = $(PAMSD_ROOT)/rtl/pamsd_test.sv
export SDC_FILE = $(PAMSD_ROOT)/flow/constraint.sdc
export PAMSD_SDC = $(PAMSD_ROOT)/flow/constraint.sdc

# FLOORPLAN
# The die is set by hand because the logic alone would fit between two met4 straps of the grid.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 10 10 100 100
export PLACE_DENSITY = 0.45

# CORNERS
# The slow and fast libraries bracket the modulator's own corners (1.7 to 1.9 V, 0 to 70 C).
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# CLOCK TREE
# Timing is repaired after the tree in post_cts.tcl, with the clock propagated, so that the port
# budgets are seen against the real latency.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PAMSD_ROOT)/flow/post_cts.tcl

export NUM_CORES = 2
