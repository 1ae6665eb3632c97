FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
ROOT_DIR := $(abspath $(FLOW_DIR)/..)
PDK_ROOT ?= /opt/pdk
LIB_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sar_logic
export PLATFORM = sky130hd

# SOURCES
export VERILOG_FILES = $(ROOT_DIR)/rtl/sar_logic.sv
export SDC_FILE = $(FLOW_DIR)/constraint.sdc
export SAR_LOGIC_SDC = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# CORNERS
# The platform names only the typical Liberty, which synthesis keeps using
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_100C_1v95.lib

# FLOORPLAN
# The die budget is under 2000 um2. At 60 % the die is 42.8 by 42.8 um, and the cells after
# repair fill about 60 % of it and 75 % of the core.
export CORE_UTILIZATION = 60
# At 30 % on a larger die, a 2 um margin let the met3 pins on the right edge meet the via stack
# of the PDN's last met4 stripe, and the detailed router spent 21 iterations on it. On this die
# it routes in three.
export CORE_MARGIN = 2

# PORT BUFFERS
# Left to itself, buffer_ports picks clkdlybuf4s15_1, which alone takes 0.4 ns of the 2 ns switch budget
export BUFFER_PORTS_ARGS = -buffer_cell sky130_fd_sc_hd__buf_2

# REPAIR
# The hold margin covers the two Liberty files that flow/slack.tcl adds to the flow's own
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Timing is repaired after the tree in post_cts.tcl, against port delays that follow the tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(FLOW_DIR)/post_cts.tcl

# LEGALISATION
export PRE_DETAIL_PLACE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_CTS_TCL = $(FLOW_DIR)/padding.tcl
export PRE_GLOBAL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/padding.tcl
