# fl_seq on ihp-sg13g2

export DESIGN_NAME = fl_seq
export DESIGN_NICKNAME = fl_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FL_ROOT)/rtl/fl_seq.sv
export SDC_FILE = $(FL_ROOT)/flow/fl_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# Map for area
# Every path has tens of nanoseconds of slack, and the speed script makes the
# dB decoder a third larger.
export ABC_AREA = 1

# Repair and report both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Floorplan
# The core margin holds the platform's TopMetal rings.
export DIE_AREA = 0 0 105 105
export CORE_AREA = 17.5 17.5 87.5 87.5
export PLACE_DENSITY = 0.5

# Clock tree
# The Liberty fanout limit of 8 applies to the tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# The platform's tracks miss the cells' grid, so both are redrawn here.
export MAKE_TRACKS = $(FL_ROOT)/flow/tracks.tcl
export FASTROUTE_TCL = $(FL_ROOT)/flow/fastroute.tcl

# Power grid
export PDN_TCL = $(FL_ROOT)/flow/pdn.tcl

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
