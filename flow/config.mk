export DESIGN_NAME = daymux_ctrl
export DESIGN_NICKNAME = daymux_ctrl
export PLATFORM = ihp-sg13g2

FLOW_SOURCES := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export VERILOG_FILES = $(abspath $(FLOW_SOURCES)/../rtl/daymux_ctrl.sv)
export SDC_FILE = $(FLOW_SOURCES)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform's slow and fast libraries, timed together.
export CORNERS = slow fast

# FLOORPLAN
# The core ring takes 16.5 um outside the core, and the grid wants a core of 100 um or more.
# Rows move the lower left corner to (20.16, 22.68), so the core is drawn to 125 um.
export DIE_AREA = 0 0 145 145
export CORE_AREA = 20 20 125 125

# REPORTS
export POST_FINAL_REPORT_TCL = $(FLOW_SOURCES)/corner_slack.tcl
