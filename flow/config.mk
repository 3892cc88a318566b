# ------------------------------------------------------------------------------
# config.mk  ORFS design settings of nanta_ctrl on ihp-sg13g2
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)

# ------------------------------------------------------------------------------
# Design
# ------------------------------------------------------------------------------

export DESIGN_NAME        = nanta_ctrl
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(ROOT_DIR)/rtl/nanta_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The flow repairs only the corners it loads, so both extremes are given
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

export HOLD_SLACK_MARGIN  = 0.1

# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------

# The power ring needs a core of at least 100 um, 20 um inside the die. The
# core edges lie on the site grid (0.48 by 3.78 um) to avoid snapping.
export DIE_AREA           = 0 0 180 180
export CORE_AREA          = 20.16 22.68 159.84 158.76
export PLACE_DENSITY      = 0.60

export MAKE_TRACKS        = $(FLOW_DIR)/make_tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on the clock net as well
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100

# ------------------------------------------------------------------------------
# Route and finish
# ------------------------------------------------------------------------------

export FASTROUTE_TCL      = $(FLOW_DIR)/fastroute.tcl

# Decap cells break Metal1 spacing (M1.b) beside their neighbours
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED            = 1
