# trim_sar: settings of the stock OpenROAD flow (flow/run.sh)
export DESIGN_NAME     = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM        = ihp-sg13g2

# The netlist comes from rtl/trim_sar.sv as it stands (its own W and S), read by Yosys' built-in
# read_slang (the SystemVerilog casts and the generate-time $error).
export VERILOG_FILES       = $(FLOW_PROJECT)/rtl/trim_sar.sv
export SYNTH_HDL_FRONTEND  = slang
export SDC_FILE            = $(FLOW_PROJECT)/flow/trim_sar.sdc
# SDC_FILE is unset by the CTS step; the post-CTS hook reads it under this name.
export TRIM_SAR_SDC        = $(SDC_FILE)

# Two Liberty corners, repaired together; the same views that flow/report.tcl times with.
LIB_REF = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_REF)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(LIB_REF)/sg13g2_stdcell_fast_1p32V_m40C.lib

# A tiny block (about 25 flops): a small square core inside the platform's 17.5 um ring margin.
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY    = 0.60

# Repair with a little margin on both checks, so that sign-off's one-corner timing has room.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN  = 0.1

# The port delays follow the built tree: the stock post-CTS repair is skipped and the hook
# re-reads the SDC with ::clock_tree_built set, then repairs and legalises.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_HOOKS)/post_cts.tcl

# Liberty's fanout limit of 8 binds the clock tree too: leaves of 8 at most, buffered root.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

# Tracks on the cells' grid (0.48 um x, 0.42 um y on Metal1 to Metal5) and a 0.3 layer
# adjustment for global routing.
export MAKE_TRACKS   = $(FLOW_HOOKS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_HOOKS)/fastroute.tcl

# Fillers without the decap cells.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# CI runs this beside other benches: two threads.
export NUM_CORES = 2
