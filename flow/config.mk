# channel_logic, the search and the clock sequencer, through the stock flow on ihp-sg13g2

PROJECT_DIR := $(abspath $(dir $(DESIGN_CONFIG))/..)

export DESIGN_NAME = channel_logic
export DESIGN_NICKNAME = channel_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/sar_search.sv $(PROJECT_DIR)/rtl/quadrature.sv \
  $(PROJECT_DIR)/rtl/channel_logic.sv
export SDC_FILE = $(PROJECT_DIR)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Corners
# Timing repair sees both corners, slow for setup and fast for hold.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# Floorplan and placement
# The platform's power ring and TopMetal1 straps need a core of about 55 um
# a side, far more than the logic, so the area is fixed instead of derived.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 17.76 18.90 82.08 79.38
export PLACE_DENSITY = 0.60

# Port buffers on the inputs only
# CLKI and CLKQ then come straight from their flip-flops, so that their skew is only
# the flops' and the wires'. Every output drives 10 fF.
export BUFFER_PORTS_ARGS = -inputs

# Clock tree
# Liberty allows a fanout of 8, and that binds the tree's leaves too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Routing
# run.sh writes both Tcl files. The platform's own tracks miss the cell grid,
# which slows the detailed router, so we put every layer on the 0.48 by 0.42 um grid.
export MAKE_TRACKS = $(WORK_HOME)/tracks.tcl
export FASTROUTE_TCL = $(WORK_HOME)/fastroute.tcl

# Fill
# The platform's list also has decap cells, which are not clean when they go in
# after routing, so only plain filler is used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Skew of the demodulation clocks
# The final report's session has both corners and the extracted parasitics loaded,
# so the arrivals at CLKI and CLKQ are read there.
export POST_FINAL_REPORT_TCL = $(PROJECT_DIR)/flow/skew.tcl
