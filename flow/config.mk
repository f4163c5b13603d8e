# Sequencer on ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
PROJECT_ROOT := $(abspath $(FLOW_CONFIG_DIR)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

# sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SDC_FILE = $(FLOW_CONFIG_DIR)/constraint.sdc

# Give repair both corners, since it otherwise mends setup and hold at one.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Repair to 100 ps of margin, which the slack after extraction then keeps.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Size the core for about half utilisation. The platform's power ring needs a core of 100 um or more,
# 20 um inside the die.
export DIE_AREA = 0 0 250 250
export CORE_AREA = 20 20 230 230
export PLACE_DENSITY = 0.60

# Cluster at most 8 sinks, because Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing
export MAKE_TRACKS = $(FLOW_CONFIG_DIR)/tracks.tcl
export FASTROUTE_TCL = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Fill without the decap cells, which the kit's notes on this flow list as unclean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 7

# slack at each corner
export POST_FINAL_REPORT_TCL = $(FLOW_CONFIG_DIR)/corners.tcl
