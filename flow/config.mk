# Stock flow setup for the search logic
export PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)

export DESIGN_NAME = vref_sar
export DESIGN_NICKNAME = vref_sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/vref_sar.sv
export SDC_FILE = $(PROJECT_ROOT)/flow/constraint.sdc

# The stock flow repairs one corner unless it is given both.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.25

# floorplan and placement
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Liberty's fanout limit of 8 also binds the clock tree.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no decap cells in the fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
