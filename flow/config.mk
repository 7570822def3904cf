# ============================================================================
# config.mk : ORFS design configuration of the sequencer heal_seq
# ============================================================================
# Read by the stock flow through DESIGN_CONFIG; flow/run.py gives it the
# work folder.

export HEAL_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export HEAL_ROOT := $(abspath $(HEAL_FLOW)/..)

# --- design ------------------------------------------------------------------
export DESIGN_NAME     = heal_seq
export DESIGN_NICKNAME = heal_seq
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(HEAL_ROOT)/rtl/heal_seq.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(HEAL_FLOW)/heal_seq.sdc

# SDC_FILE is unset when POST_CTS_TCL runs.
export HEAL_SDC = $(SDC_FILE)

# --- corners -----------------------------------------------------------------
# Timing repair sees the slow and the fast Liberty of the platform.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

# --- floorplan and placement -------------------------------------------------
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# The platform's tracks miss the cells' grid.
export MAKE_TRACKS   = $(HEAL_FLOW)/make_tracks.tcl
export FASTROUTE_TCL = $(HEAL_FLOW)/fastroute.tcl

# --- clock tree --------------------------------------------------------------
# Liberty's fanout limit of 8 binds the tree too.
export CTS_CLUSTER_SIZE       = 8
export CTS_BUF_DISTANCE       = 50
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(HEAL_FLOW)/post_cts.tcl

# --- finish ------------------------------------------------------------------
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# --- run ---------------------------------------------------------------------
export NUM_CORES = 1
