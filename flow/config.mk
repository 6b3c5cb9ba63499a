# OpenROAD-flow-scripts configuration of the sequencer logic on ihp-sg13g2
# FLOW_DIR (this folder) and SOURCE_DIR (the project's rtl/) come from flow/run.py.
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SOURCE_DIR)/segment_sequencer.sv \
                       $(SOURCE_DIR)/period_counter.sv \
                       $(SOURCE_DIR)/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# floorplan
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.6

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.2

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid and a layer adjustment of 0.3 keep detailed routing short.
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Fill goes in after detailed routing, where the kit's decap cells are not clean, so only plain
# fill cells are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
export NUM_CORES = 2
