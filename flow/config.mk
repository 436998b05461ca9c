FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)
LIBERTY_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = tuner
export PLATFORM = sky130hd

# SYNTHESIS
export VERILOG_FILES = $(PROJECT_DIR)/rtl/tuner.sv
export SYNTH_HDL_FRONTEND = slang

# CONSTRAINTS
# The flow unsets SDC_FILE before the post-CTS step, which reads TUNER_SDC instead.
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export TUNER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# TIMING REPAIR
# The tree moves every register's clock arrival, so the port budgets are set again after it
# and repaired there (post_cts.tcl) in place of the stock repair.
export HOLD_SLACK_MARGIN = 0.1
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# LEAKAGE
# Small port buffers and a tree of small buffers, because leakage at the fast and hot corner
# outweighs speed in a block that runs at 480 kHz.
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_1
export CTS_BUF_LIST = sky130_fd_sc_hd__clkbuf_4
