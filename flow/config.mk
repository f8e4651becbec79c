# Trim decoder flow

# Find the project from this file
FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
PROJECT_ROOT := $(patsubst %/,%,$(dir $(FLOW_DIR)))
PDK_ROOT ?= /opt/pdk
KIT_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = refbuf_trimdec
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/refbuf_trimdec.sv
export SDC_FILE = $(FLOW_DIR)/refbuf_trimdec.sdc

# Repair and time at both extremes
# The kit has no 1.62 V or 1.98 V view. ss_100C_1v60 is slower than the macro's slow extreme
# (1.62 V, 85 C), and ff_n40C_1v95, the kit's fastest view, is close to its fast one (1.98 V, -20 C).
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Give ABC the decoder's 4 ns in ps
# ORFS would take the SDC's period in ns as ps, a target 1000 times too tight.
export ABC_CLOCK_PERIOD_IN_PS = 4000

# Keep the die small for a few tens of cells
# The core is a whole number of sites and rows, and wide enough for one strap of the stock grid
# on met4 and on met5.
export DIE_AREA = 0 0 40 40
export CORE_AREA = 5.52 5.44 34.5 35.36

# Repair past zero
# The routed slack can move by tens of ps from the estimate that repair works on.
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# Write the worst slack of each corner beside the final report
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/corner_slack.tcl
