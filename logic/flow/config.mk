export DESIGN_NAME = trim_sar
export DESIGN_NICKNAME = trim_sar
export PLATFORM = ihp-sg13g2

export LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)
export VERILOG_FILES = $(LOGIC_DIR)/trim_sar.sv
export SDC_FILE = $(LOGIC_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# the power ring needs a core of 100 um or more, 20 um inside the die
export DIE_AREA = 0 0 150 150
export CORE_AREA = 20 20 130 130
export PLACE_DENSITY = 0.4

export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# timing repair after the tree, once the SDC has propagated clocks and port budgets follow it
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(LOGIC_DIR)/flow/post_cts.tcl
export TRIM_SAR_SDC = $(SDC_FILE)

export MAKE_TRACKS = $(LOGIC_DIR)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/flow/fastroute.tcl

# decap cells placed after detailed routing break the spacing rules
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
