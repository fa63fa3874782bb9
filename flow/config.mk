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

# Pad every cell by two sites on each side, so that the pin access and the first pass of the
# detailed router find fewer crowded pins.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 2

export HOLD_SLACK_MARGIN = 20
export OR_SEED          = 1

# Detailed routing reuses the pin access that global routing has already computed
# (-no_pin_access), instead of computing it a second time. These arguments replace the stock
# ones, so the seed and the iteration limit are given here.
export DETAILED_ROUTE_ARGS = -or_seed $(OR_SEED) -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5 -no_pin_access

# asap7 has no antenna diode, so antenna repair has nothing to insert. The antenna check after
# detailed routing still runs.
export SKIP_ANTENNA_REPAIR          = 1
export SKIP_ANTENNA_REPAIR_POST_DRT = 1
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/final_report.tcl
