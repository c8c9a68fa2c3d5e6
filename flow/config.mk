# March C- engine on ihp-sg13g2

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

# Name the design and its sources
export DESIGN_NAME = march_c
export PLATFORM = ihp-sg13g2
export VERILOG_FILES ?= $(abspath $(FLOW_DIR)/../rtl/march_c.sv)
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 10000

# The flow unsets SDC_FILE before the clock tree step, so the hook reads the constraints under this name.
export ENGINE_SDC = $(FLOW_DIR)/constraint.sdc

# Repair at both corners
# The SDC carries the 5% derate, so repair sees it. The hold margin covers the step from placement estimates to extracted wires.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The power rings take 17.5 um outside the core. Corners sit on the 0.48 um site and 0.42 um track grid.
export DIE_AREA = 0 0 140.16 139.86
export CORE_AREA = 19.68 18.9 120.48 120.96
export PLACE_DENSITY = 0.6
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# Clock tree
# Liberty's fanout limit of 8 binds the tree, so clusters stay at 8 sinks and the root is buffered every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Port budgets are measured from the built tree, so timing repair waits for the hook.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# Routing and fill
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
# Decap cells can break rule M1.b, so fill with fill cells alone.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# Run share
export NUM_CORES = 2
export OR_SEED = 7
