# Column logic on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = column_logic
export PLATFORM = sky130hd

# Sources
export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/column_logic.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 250000

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Repair after the tree against budgets from its mean arrival
# The stock repair is skipped because SDC_FILE is unset by then. The hook reads the constraints
# again from LOGIC_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export LOGIC_SDC_FILE = $(SDC_FILE)
