# ------------------------------------------------------------------------------
# config.mk : stock-flow settings of the Horvik controller
# ------------------------------------------------------------------------------

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = horvik_ctrl
export DESIGN_NICKNAME    = horvik_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/horvik_ctrl.sv
export SDC_FILE           = $(FLOW_DIR)horvik_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang

# both corners timed and repaired in one run
export CORNERS            = slow fast

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# A fixed die, because a utilisation target gives a die too small for the
# TopMetal straps of the platform grid (75.6 um pitch).
export DIE_AREA           = 0 0 150 150
export CORE_AREA          = 25 25 125 125
export PLACE_DENSITY      = 0.50

export MAKE_TRACKS        = $(FLOW_DIR)make_tracks.tcl
export FASTROUTE_TCL      = $(FLOW_DIR)fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree and repair
# ------------------------------------------------------------------------------

# fanout limit of 8 in the Liberty holds for the tree as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Finish
# ------------------------------------------------------------------------------

# decap cells left out of the fill, so the fill stays clean
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# worst slack of each corner, appended to 6_finish.rpt
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)corner_slack.tcl
