export DESIGN_NAME = trim_digital
export PLATFORM    = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_search.sv \
                       $(PROJECT_ROOT)/rtl/bank_decode.sv \
                       $(PROJECT_ROOT)/rtl/trim_digital.sv
export SYNTH_HDL_FRONTEND = slang

# the flow unsets SDC_FILE before the post-CTS hook runs, so the hook reads the copy under its own name
export SDC_FILE  = $(PROJECT_ROOT)/flow/trim_digital.sdc
export LOGIC_SDC = $(SDC_FILE)

# corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan and placement
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.6
export MAKE_TRACKS      = $(PROJECT_ROOT)/flow/make_tracks.tcl

# the Liberty fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# port budgets follow the built tree, so timing is repaired after the SDC is read again
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export TNS_END_PERCENT        = 100

# routing
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# decap cells placed after routing can break spacing to the wires, so only plain fillers go in
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# slack at each corner for the bench
export POST_FINAL_REPORT_TCL = $(PROJECT_ROOT)/flow/corner_slack.tcl
