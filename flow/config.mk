# Controller through the stock OpenROAD flow on ihp-sg13g2, timed at the slow and fast corners
PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM = ihp-sg13g2
export DESIGN_NAME = adc_ctrl
export DESIGN_NICKNAME = adc_ctrl

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/adc_ctrl.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The stock flow repairs only the corners it is given, so both extremes are listed.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05
# Repair aims past zero so that the output paths still meet after routing.
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT = 100

# FLOORPLAN
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.60

# The power ring's via stacks on the left and right edges sit 1.3 um from pins there,
# and detailed routing spent most of its time on that spacing, so the pins use the top
# and bottom edges.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*

# CLOCK TREE
# The kit's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
# The outputs' budget includes the tree's latency: two levels of strong buffers.
export CTS_BUF_LIST = sg13g2_buf_8 sg13g2_buf_16

# ROUTING
# The platform's tracks miss the cells' grid. run.sh writes tracks on that grid and a
# layer adjustment of 0.3 into the output folder; with both, routing takes a third of the time.
export MAKE_TRACKS = $(FLOW_SCRIPTS)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SCRIPTS)/fastroute.tcl

# The fill follows detailed routing, where the kit's decap cells are not clean, so plain
# fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 0
