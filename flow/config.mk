# Relaxation DAC logic on the stock flow

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = redac_logic
export DESIGN_NICKNAME = redac_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(FLOW_DIR)/../rtl/redac_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# area mapping, since a 100 ns clock leaves ample slack
export ABC_AREA = 1

# repair and time at both corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.15

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.6

# The cells' fanout limit of 8 binds the clock tree as well.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# The tree switches every clock, so its buffers are kept small to save power.
export CTS_BUF_LIST = sg13g2_buf_2 sg13g2_buf_4

# tracks on the cells' grid, and routing with more room a layer
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Decap cells placed after routing are not clean on this kit, so only plain fillers are placed.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
