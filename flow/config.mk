FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
REPOSITORY := $(abspath $(FLOW_DIR)/..)
CELL_LIB_DIR := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(REPOSITORY)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SEQUENCER_SDC = $(FLOW_DIR)/constraint.sdc

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib

# CELLS
# Only minimum-size cells, because the sleep leakage budget counts them. The decaps are kept out
# as well: they add leakage and break rule M1.b.
export DONT_USE_CELLS = sg13g2_*_2 sg13g2_*_4 sg13g2_*_8 sg13g2_*_16 sg13g2_decap_*
export FILL_CELLS = sg13g2_fill_8 sg13g2_fill_4 sg13g2_fill_2 sg13g2_fill_1
export CTS_BUF_LIST = sg13g2_buf_1
export BUFFER_PORTS_ARGS = -buffer_cell sg13g2_buf_1

# FLOORPLAN
# The platform's power ring needs a core of at least 100 um, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# CLOCK TREE
# Liberty's fanout limit of 8 holds on the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN = 0.1

# ROUTING
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
export OR_SEED = 7

# METAL DENSITY FILL
export USE_FILL = 1
