# ============================================================================
# config.mk   OpenROAD flow settings of surlock_ctrl
# ============================================================================

FLOW_SOURCE  := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_SOURCE)/..)

export DESIGN_NAME     = surlock_ctrl
export DESIGN_NICKNAME = surlock_ctrl
export PLATFORM        = ihp-sg13g2

# ----------------------------------------------------------------------------
# Sources and constraints
# ----------------------------------------------------------------------------

# The package is read ahead of the modules that import it.
export VERILOG_FILES = $(PROJECT_ROOT)/rtl/surlock_pkg.sv \
                       $(filter-out %/surlock_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE      = $(FLOW_SOURCE)/surlock_ctrl.sdc

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

# Repair works on both corners, not on the typical one alone.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# The stock Yosys front end stops at the package import inside a module.
export SYNTH_HDL_FRONTEND = slang
export SYNTH_HIERARCHICAL = 0
export SYNTH_ARGS         = -noabc

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.60
export MAKE_TRACKS       = $(FLOW_SOURCE)/make_tracks.tcl

# ----------------------------------------------------------------------------
# Clock tree and repair
# ----------------------------------------------------------------------------

# Liberty's fanout limit of 8 holds in the tree too. At 100 um between
# buffers the short trees of PCLK and FB lost their middle levels and the
# root drove 16 buffers.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 50
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Routing and finishing
# ----------------------------------------------------------------------------

export FASTROUTE_TCL = $(FLOW_SOURCE)/fastroute.tcl

# Decap cells break rule M1.b beside some cells, so the rows are filled with
# plain fill cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL   = 1

export OR_SEED    = 7
export NUM_CORES ?= 2
