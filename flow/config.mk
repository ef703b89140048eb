# ------------------------------------------------------------------------------
# config.mk  stock ihp-sg13g2 flow settings for sram_ctrl
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = sram_ctrl
export DESIGN_NICKNAME ?= sram_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES       = $(RTL_DIR)/sram_ctrl.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_DIR)/constraint.sdc

# SDC_FILE is unset once the tree is built, so post_cts.tcl finds it here
export CTRL_SDC_FILE       = $(FLOW_DIR)/constraint.sdc

# input pair and output hold at the macro's CLK pin, read by the SDC
export MACRO_WINDOW        = $(FLOW_DIR)/macro_window.toml
export MACRO_BANKS         ?= 1

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

export CORNERS             = slow fast
export SLOW_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES      = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN   = 0.05

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

export CORE_UTILIZATION    = 30
export PLACE_DENSITY       = 0.60
export MAKE_TRACKS         = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL       = $(FLOW_DIR)/fastroute.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too, leaves and root alike.

export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl

# ------------------------------------------------------------------------------
# Routing and finishing
# ------------------------------------------------------------------------------

# Fill cells only, no decap cells
export FILL_CELLS          = sg13g2_fill_1 sg13g2_fill_2
export OR_SEED             = 17
export NUM_CORES           = 2
