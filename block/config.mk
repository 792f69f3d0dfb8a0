# ============================================================================
#  config.mk    flow configuration of the routed block
# ============================================================================
# make -f $FLOW_HOME/Makefile DESIGN_CONFIG=block/config.mk BLOCK_DIR=build/block

export BLOCK_DIR
BLOCK_SOURCE := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME         = jeml_block
export DESIGN_NICKNAME     = jeml_block
export PLATFORM            = jeml
export PLATFORM_DIR        = $(BLOCK_DIR)/platform
include $(BLOCK_DIR)/platform/config.mk
include $(BLOCK_DIR)/block.mk

# ---- netlist -----------------------------------------------------------------
# The netlist is written by block/block.tcl, so synthesis only copies it.
export SYNTH_NETLIST_FILES = $(BLOCK_DIR)/jeml_block.v
export VERILOG_FILES       = $(BLOCK_DIR)/jeml_block.v
export SDC_FILE            = $(BLOCK_SOURCE)block.sdc

# ---- floorplan and power -----------------------------------------------------
export PRE_FLOORPLAN_TCL   = $(BLOCK_SOURCE)keep.tcl
export POST_FLOORPLAN_TCL  = $(BLOCK_SOURCE)place.tcl
export PDN_TCL             = $(BLOCK_SOURCE)pdn.tcl

# ---- no CMOS buffering -------------------------------------------------------
# Every net is differential CML or a bias net, and the library has no
# single-ended buffer, so the resizer and clock tree steps are skipped.
export PRE_RESIZE_TCL          = $(BLOCK_SOURCE)hooks.tcl
export PRE_CTS_TCL             = $(BLOCK_SOURCE)hooks.tcl
export REMOVE_ABC_BUFFERS      = 1
export DONT_BUFFER_PORTS       = 1
export SKIP_REPAIR_TIE_FANOUT  = 1
export SKIP_CTS_REPAIR_TIMING  = 1
export SKIP_INCREMENTAL_REPAIR = 1
export SKIP_LAST_GASP          = 1
export SKIP_ANTENNA_REPAIR     = 1
export GPL_TIMING_DRIVEN       = 0
export GPL_ROUTABILITY_DRIVEN  = 0
export TIEHI_CELL_AND_PORT     =
export TIELO_CELL_AND_PORT     =
export MIN_BUF_CELL_AND_PORTS  =

# The metrics report divides the worst slack by its path delay. With no
# clock in the block that ratio is undefined, and one run stopped on it with
# a Tcl domain error in global routing.
export SKIP_REPORT_METRICS     = 1

# ---- run ---------------------------------------------------------------------
export OR_SEED   = 1
export NUM_CORES ?= 2
