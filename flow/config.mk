# Beadle sequencer on the stock ORFS flow, ihp-sg13g2
BEADLE_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
BEADLE_ROOT := $(abspath $(BEADLE_FLOW_DIR)/..)

export DESIGN_NAME = beadle_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(BEADLE_ROOT)/rtl/beadle_seq.sv
export SDC_FILE = $(BEADLE_FLOW_DIR)/beadle_seq.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA = 1

# Floorplan and placement
# The platform's 17.5 um margin leaves the core ring's via stacks 1 um from the east and west
# pins on Metal3, and the detailed router took 28 iterations (6 minutes) to clear the spacing.
# At 20 um the pins have 3.5 um of room and it takes three.
export CORE_UTILIZATION = 30
export CORE_MARGIN = 20
export PLACE_DENSITY = 0.60

# Repair at both Liberty corners
# The stock flow repairs at the typical corner alone. The figures are judged at the slow and fast
# corners, so the repair works on those two.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1

# Clock tree
# The cells' fanout limit of 8 binds the tree too, so the leaf clusters are kept at 8 sinks.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Filler without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
