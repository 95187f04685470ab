# dsm decimator on ihp-sg13g2

LOGIC_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

export DESIGN_NAME = dsm_decimator
export DESIGN_NICKNAME = dsm_decimator
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(LOGIC_DIR)/dsm_decimator.sv
export SDC_FILE = $(LOGIC_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# time at the slow and fast corners, so that hold is repaired where it is worst
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small die
export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.60

# The cells' fanout limit of 8 binds the clock tree as well, so the leaf clusters stay at 8
# sinks. At 100 um between buffers the root alone drove all 16 leaf buffers on this small
# die, and 40 um adds a branch level under it.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 40

# The platform's tracks miss the cells' grid and slow detailed routing down. These tracks
# follow the 0.48 um site and 0.42 um pin grid, and global routing holds back 30 % of each
# layer (5 % in the platform), which leaves the detailed router less to repair.
export MAKE_TRACKS = $(LOGIC_DIR)/tracks.tcl
export FASTROUTE_TCL = $(LOGIC_DIR)/fastroute.tcl

# fill cells only, no decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
