FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

# DESIGN
export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(PROJECT_DIR)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# CORNERS
# The flow repairs both corners, not only the typical one, and keeps 100 ps over
# zero because its own estimate can differ from the routed report by tens of ps.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# FLOORPLAN
# 19 registers and about 70 gates. The core ring of the platform's grid needs its
# 17.5 um margin, so the die is mostly ring.
export DIE_AREA = 0 0 110 110
export CORE_AREA = 17.5 17.5 92.5 92.5
export PLACE_DENSITY = 0.4
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# PLACEMENT
# Timing-driven global placement stops in the resizer (RSZ-2008, "wire step options
# empty") on this netlist, so placement is driven by wire length alone.
export GPL_TIMING_DRIVEN = 0

# CLOCK TREE
# The kit's Liberty allows a fanout of 8, on the tree too. CMP also feeds the
# gates of the control outputs, which CTS takes for subtrees of the clock. Its
# latency balancing delays them by a chain of buffers to the registers' insertion
# delay and spends the controls' 2 ns, so it is turned off.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
  -sink_clustering_size 8 -no_insertion_delay

# FINISH
# Decap cells are left out of the fill.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
