# stage_cal (rtl/, the calibration and correction logic) through the kit's stock
# OpenROAD-flow-scripts for ihp-sg13g2. flow/flow.py runs it in a work folder:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=flow/config.mk WORK_HOME=<work folder>
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
# The RTL folder; flow.py may name another one with the same three files (FLOW_RTL_DIR).
RTL_DIR ?= $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = stage_cal
export DESIGN_NICKNAME = stage_cal
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(RTL_DIR)/stage_cal.sv $(RTL_DIR)/cal.sv $(RTL_DIR)/correct.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc
# The flow unsets SDC_FILE before the clock tree step; post_cts.tcl reads it under this name.
export FLOW_SDC           = $(FLOW_DIR)/constraint.sdc

# Both Liberty corners in every OpenROAD step, so that repair sees slow setup and fast hold
# (the stock flow repairs one corner). Synthesis maps at the typical corner (LIB_FILES).
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan: a few hundred cells; a third of the core in cells leaves room for hold buffers
# and an easy route. The platform's core margin of 17.5 um holds the power rings.
export CORE_UTILIZATION = 35
export PLACE_DENSITY    = 0.60
# Tracks on the cells' grid, and a 30 % reserve on each layer for the global router.
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Clock tree: the Liberty fanout limit of 8 binds the tree too. Leaf clusters of at most 8
# sinks; buffers every 50 um along the tree, so that the root drives no more than 8 (at 100 um
# the root buffer of this small block drove all 16 leaf buffers).
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 50

# Timing repair after the tree runs in post_cts.tcl, once the constraints are read again with
# the tree built (port budgets from the mean clock arrival). Hold is repaired to 0.1 ns above
# zero at both corners (the fast one binds), to cover the step from estimated parasitics to
# extracted ones.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export HOLD_SLACK_MARGIN      = 0.1
export SETUP_SLACK_MARGIN     = 0.0

# Fill: the plain fillers only (no decap cells), placed before detailed routing
# (fill_first.tcl), so that the router sees them; the flow's fill step after it finds no gap.
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill_first.tcl

# The detailed router's seed, fixed for a repeatable run.
export OR_SEED = 1

# Worst slack at each corner after routing, for flow.py (reports/.../6_corner_slack.rpt).
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
