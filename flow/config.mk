# ORFS design configuration of the controller, run from benches/flow.py
MAKLINK_FLOW := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export PLATFORM         = asap7
export DESIGN_NAME      = pll_ctrl
export DESIGN_NICKNAME  = pll_ctrl

export VERILOG_FILES      = $(MAKLINK_FLOW)/../rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(MAKLINK_FLOW)/pll_ctrl.sdc

# SDC_FILE is gone by the time POST_CTS_TCL runs, so the SDC also travels under this name
export MAKLINK_SDC = $(SDC_FILE)

# corners
# The platform's default corner is the fast one. Synthesis maps at the slow corner, and every
# repair after it sees both Liberty sets.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# The cnt_clk logic misses 300 ps at the slow corner in RVT alone, so SLVT cells are offered
# to synthesis and to the repair's VT swap.
export ASAP7_USE_VT = RVT SLVT

# floorplan and placement
export CORE_UTILIZATION = 40
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.55

# repair
# The stock CTS step repairs before the port delays can see the tree, so the repair runs in
# POST_CTS_TCL after the SDC is read again with the tree built.
export HOLD_SLACK_MARGIN      = 20
export SETUP_SLACK_MARGIN     = 10
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MAKLINK_FLOW)/post_cts.tcl
