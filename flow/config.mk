export DESIGN_NAME     = misca_seq
export DESIGN_NICKNAME = misca_seq
export PLATFORM        = ihp-sg13g2

MISCA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

# SOURCES AND CONSTRAINTS
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(MISCA_ROOT)/rtl/misca_seq.sv
export SDC_FILE           = $(MISCA_ROOT)/flow/misca_seq.sdc
export MISCA_SEQ_SDC      = $(SDC_FILE)

# CORNERS
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# FLOORPLAN
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
export MAKE_TRACKS      = $(MISCA_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL    = $(MISCA_ROOT)/flow/fastroute.tcl
export IO_CONSTRAINTS   = $(MISCA_ROOT)/flow/io.tcl

# TIMING REPAIR
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.1
export TNS_END_PERCENT        = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(MISCA_ROOT)/flow/post_cts.tcl

# The Liberty fanout limit of 8 also holds on the clock tree. At 100 um between buffers
# the root drove all 16 leaf buffers, so the tree gets a level more.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# FILL
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
