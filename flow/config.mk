here := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))

export DESIGN_NAME = sar
export DESIGN_NICKNAME = sar
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(here)/../rtl/sar.sv
export SDC_FILE = $(here)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both Liberty corners of the platform, not at the typical one alone
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# routing grid on the cells' own pitches
export MAKE_TRACKS = $(here)/tracks.tcl
export FASTROUTE_TCL = $(here)/fastroute.tcl

# no decap cells among the fillers
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
