FLOW_DIR := $(realpath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM         = asap7
export DESIGN_NAME      = adaslope_ctrl
export DESIGN_NICKNAME  = adaslope_ctrl

export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DIR)/../rtl/*.sv))
export SDC_FILE         = $(FLOW_DIR)/constraint.sdc

# synthesis at the slow corner, timing and repair at slow and fast
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.6

export HOLD_SLACK_MARGIN = 20
export OR_SEED          = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
