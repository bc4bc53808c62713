FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PLATFORM_LIBS := $(FLOW_HOME)/platforms/ihp-sg13g2/lib

export DESIGN_NAME = phasegen
export DESIGN_NICKNAME = phasegen
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(abspath $(FLOW_DIR)/../rtl/phasegen.sv)
export SDC_FILE = $(FLOW_DIR)/phasegen.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_LIBS)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_LIBS)/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN AND PLACEMENT
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# The delay line and the output drivers are fixed before the floorplan, so that the resizer
# neither sizes, buffers nor removes them. The outputs already leave through their drivers.
export PRE_FLOORPLAN_TCL = $(FLOW_DIR)/keep.tcl
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# Liberty allows a fanout of 8, and the tree's leaves obey it too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export PRE_CTS_TCL = $(FLOW_DIR)/cts.tcl

# ROUTING
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
