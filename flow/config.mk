FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))

export DESIGN_NAME = pll_ctrl
export DESIGN_NICKNAME = pll_ctrl
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_DIR)/rtl/pll_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_DIR)/pll_ctrl.sdc
export PLL_CTRL_SDC = $(SDC_FILE)

# write_sdc leaves the derate out of every stage's SDC, so each stage sets it again on load
export PLATFORM_TCL = $(FLOW_DIR)/derate.tcl

# The platform takes the synthesis target from the first -period in the SDC, which is a
# variable there. Synthesis is timed for the calibration counter, the fastest clock.
export ABC_CLOCK_PERIOD_IN_PS = 3800

# floorplan
# 40 % and 0.50 in place of 50 % and 0.60: the detailed router then starts from 10 %
# fewer violations and clears them in less time (the flow took 749 s against 910 s of wall
# time, run side by side, doc/cpu.rst), for a core a quarter larger.
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.50
# A Metal3 pin on a side edge sits beside the via stacks that join the Metal1 rails to the
# ring, and one such spacing violation never cleared, so the pins go on the top and bottom.
export PLACE_PINS_ARGS = -exclude left:* -exclude right:*
export MAKE_TRACKS = $(FLOW_DIR)/tracks.tcl

# corners and repair
export CORNERS = slow fast
export SETUP_SLACK_MARGIN = 0.05
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# clock tree
# Liberty limits every net to a fanout of 8, the tree's leaves and root included.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# routing
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
