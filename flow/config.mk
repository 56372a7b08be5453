# vioclk logic on the stock ORFS asap7 platform
FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_DIR := $(abspath $(FLOW_DIR)/..)

export PLATFORM = asap7
export DESIGN_NAME = vioclk_logic
export DESIGN_NICKNAME = vioclk_logic
export ASAP7_USE_VT = LVT

# design
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(addprefix $(PROJECT_DIR)/,$(shell cat $(PROJECT_DIR)/rtl/files.f))
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# synthesis on the slow Liberty, repair and timing on both
export CORNER = WC
export CORNERS = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN = 1
export PLACE_DENSITY = 0.50

# repair margins in ps; a hold margin of 10 ps left 11 ps at the fast Liberty after routing, 40
# leaves 23
export HOLD_SLACK_MARGIN = 40
export SETUP_SLACK_MARGIN = 10

# hooks: stop before placement on an unconstrained endpoint, keep the DIV16 delay chain, and
# write the sign-off reports at the end
# The stock repair after the tree is replaced by our own, which keeps the whole chain again.
export VIOCLK_FLOW_DIR = $(FLOW_DIR)
export POST_FLOORPLAN_TCL = $(FLOW_DIR)/check_constraints.tcl
export POST_SYNTH_TCL = $(FLOW_DIR)/keep_delay_line.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/release_delay_input.tcl
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/repair_after_tree.tcl
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_reports.tcl
