# ORFS design configuration of the sinc3 decimator (rtl/decimator.sv) on ihp-sg13g2,
# run by flow/run_flow.sh from the project's root (the paths here are relative to it).
export DESIGN_NAME     = decimator
export DESIGN_NICKNAME = decimator
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = rtl/decimator.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = flow/decimator.sdc
# SDC_FILE is unset when POST_CTS_TCL runs: the same file under a name of its own
export DECIMATOR_SDC      = flow/decimator.sdc

# slow and fast corners repaired together (the stock flow repairs one corner otherwise)
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# about 600 cells: a small core, loosely filled so that it routes at once
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
# 195 ns of period: map for area, not speed
export ABC_AREA         = 1

# Liberty's fanout limit of 8 binds the clock tree: leaf clusters of 8 at most
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# repair after the tree is built, with the SDC read again (flow/post_cts.tcl)
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = flow/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.2

# the cells' grid: 0.48 um in x and 0.42 um in y on Metal1 to Metal5
export MAKE_TRACKS   = flow/make_tracks.tcl
export FASTROUTE_TCL = flow/fastroute.tcl

# fillers only: decap cells are left out
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export NUM_CORES = 2
