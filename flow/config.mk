# Column logic on sky130hd

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
CELL_LIBRARY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = column_logic
export PLATFORM = sky130hd

# Sources
# The flow places the netlist that make synthesizes, so the routed phases keep their structure.
export VERILOG_FILES = $(PROJECT_DIR)/rtl/column_logic.sv
export SYNTH_NETLIST_FILES = $(PROJECT_DIR)/build/synth/column_logic.v
export SDC_FILE = $(PROJECT_DIR)/flow/column_logic.sdc

# Slow and fast corners for repair
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIBRARY)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
export CORE_UTILIZATION = 30

# Ports and buffers
# Every output keeps the buffer that synthesis gave it, because two phases are the same signal and
# would otherwise share one net. Port buffers are left out, because each costs power on every edge
# of its phase.
export DONT_BUFFER_PORTS = 1
export GPL_TIMING_DRIVEN = 0

# Clock tree
# clk reaches four registers and the search gate directly, so only the gated search clock gets a
# tree, of the smallest buffers and without delay buffers or dummy loads.
export CTS_ARGS = -clk_nets search_clock -sink_clustering_enable -repair_clock_nets \
  -no_insertion_delay -dont_use_dummy_load \
  -buf_list sky130_fd_sc_hd__clkbuf_1 -root_buf sky130_fd_sc_hd__clkbuf_1

# Repair after the tree against budgets from its mean arrival
# The stock repair is skipped because SDC_FILE is unset by then. The hook reads the constraints
# again from LOGIC_SDC_FILE.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export LOGIC_SDC_FILE = $(SDC_FILE)
