# -----------------------------------------------------------------------------
# config.mk  pa_ctrl through the stock ORFS flow on ihp-sg13g2
# -----------------------------------------------------------------------------
PA_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME     = pa_ctrl
export PLATFORM        = ihp-sg13g2
export VERILOG_FILES   = $(PA_FLOW_DIR)/../rtl/pa_ctrl.sv
export SDC_FILE        = $(PA_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both corners
export CORNERS         = slow fast
export HOLD_SLACK_MARGIN  = 0.05
export SETUP_SLACK_MARGIN = 0.05

# floorplan: about 1770 um2 of cells routed with PWR's synchroniser and steps
# (29% of the core); the stock grid's TopMetal straps need a core over 54 um
# wide, so the core stays 80 um
export DIE_AREA        = 0 0 120 120
export CORE_AREA       = 20 20 100 100
export PLACE_DENSITY   = 0.60

# tracks on the cells' grid, lighter layer adjustment
export MAKE_TRACKS     = $(PA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL   = $(PA_FLOW_DIR)/fastroute.tcl

# clock tree: Liberty's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again on a built tree
export SKIP_CTS_REPAIR_TIMING = 1
export PA_CTRL_SDC     = $(SDC_FILE)
export POST_CTS_TCL    = $(PA_FLOW_DIR)/post_cts.tcl

# filler without decap cells
export FILL_CELLS      = sg13g2_fill_1 sg13g2_fill_2
