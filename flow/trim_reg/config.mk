export DESIGN_NAME = trim_reg
export DESIGN_NICKNAME = trim_reg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_ROOT)/flow/trim_reg/constraint.sdc

# ten registers; the core ring of the platform's grid sets the die
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.35

# repair at both corners, as they are judged
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# the kit's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, once the ports see its latency
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_ROOT)/flow/trim_reg/post_cts.tcl
export TRIM_REG_SDC = $(SDC_FILE)

# the platform's tracks miss the cells' grid
export MAKE_TRACKS = $(PROJECT_ROOT)/flow/trim_reg/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/trim_reg/fastroute.tcl

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
