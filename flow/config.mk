# ============================================================================
# config.mk -- ORFS configuration of the channel logic
# ============================================================================

ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = channel_logic
export DESIGN_NICKNAME    = channel_logic
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(filter-out %/cosim_top.sv,$(sort $(wildcard $(ROOT)/rtl/*.sv)))
export SDC_FILE           = $(ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export SYNTH_SLANG_ARGS   = --ignore-timing

# One thread, because the machine is shared and the placer spins its idle
# threads.
export NUM_CORES          = 1

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

LIBERTY  = $(PLATFORM_DIR)/lib

export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# ----------------------------------------------------------------------------
# Clock tree
# ----------------------------------------------------------------------------

# The Liberty fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE       = 8
export CTS_CLUSTER_DIAMETER   = 50
export CTS_BUF_DISTANCE       = 100

# Timing is repaired after the tree, once the SDC has been read again with
# the divided ring clocks (flow.tcl, sourced by the CTS step).
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(ROOT)/flow/flow.tcl
export FLOW_SDC               = $(SDC_FILE)

# ----------------------------------------------------------------------------
# Routing and fill
# ----------------------------------------------------------------------------

# Tracks on the cells' pin grid (flow.tcl). An empty FASTROUTE_TCL makes the
# floorplan step apply ROUTING_LAYER_ADJUSTMENT in place of the platform's.
export MAKE_TRACKS              = $(ROOT)/flow/flow.tcl
export FASTROUTE_TCL            =
export ROUTING_LAYER_ADJUSTMENT = 0.3

# Decap cells are left out, because the fill is placed after detailed
# routing and they are clean only when placed before it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
