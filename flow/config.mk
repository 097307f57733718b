# ----------------------------------------------------------------------------
# flow/config.mk
# Stock-flow settings of the test register
# ----------------------------------------------------------------------------

SORTAIL_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
SORTAIL_ROOT := $(abspath $(SORTAIL_FLOW)/..)
SORTAIL_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ---------------------------------------------------------------- design

export PLATFORM           = sky130hd
export DESIGN_NAME        = sortail_ctrl
export VERILOG_FILES      = $(SORTAIL_ROOT)/rtl/sortail_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(SORTAIL_FLOW)/sortail_ctrl.sdc

# The flow unsets SDC_FILE before clock tree synthesis, so the hook reads
# the constraints under this name.
export SORTAIL_SDC        = $(SDC_FILE)

# ---------------------------------------------------------------- floorplan

export DIE_AREA           = 0 0 80 80
export CORE_AREA          = 5 5 75 75
export PLACE_DENSITY      = 0.45

# ---------------------------------------------------------------- corners

export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SORTAIL_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SORTAIL_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ---------------------------------------------------------------- timing repair

# Repair runs after the tree, on the constraints read again with
# propagated clocks, because the port paths are timed through the tree.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SORTAIL_FLOW)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.05
export TNS_END_PERCENT        = 100

# ---------------------------------------------------------------- run

export OR_SEED            = 42
export NUM_CORES          = 3
