export DESIGN_NAME = daymux_ctrl
export DESIGN_NICKNAME = daymux_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/daymux_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# FLOORPLAN
# The core ring takes 16.5 um outside the core, and the grid wants a core of 100 um or more.
# Rows move the lower left corner to (20.16, 22.68), so the core is drawn to 125 um.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125

# CLOCK TREE
# Liberty's fanout limit of 8 holds for the clock nets too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# ROUTING
# The platform's tracks miss the cells' pin grid, so Metal1 to Metal5 get its pitches.
export MAKE_TRACKS = $(FLOW_SOURCES)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_SOURCES)/fastroute.tcl

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl
