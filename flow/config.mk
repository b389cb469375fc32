# ==============================================================================
# config.mk  Lane logic on the kit's stock OpenROAD flow
# ==============================================================================

FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
RTL_DIR  := $(abspath $(FLOW_DIR)/../rtl)

export DESIGN_NAME     = aalspur_logic
export DESIGN_NICKNAME = aalspur_logic
export PLATFORM        = ihp-sg13g2

# Packages ahead of the modules that import them
export VERILOG_FILES = $(sort $(wildcard $(RTL_DIR)/*_pkg.sv)) \
                       $(sort $(filter-out %_pkg.sv,$(wildcard $(RTL_DIR)/*.sv)))
export SDC_FILE      = $(FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Slow and fast Liberty, both repaired. The repair sees global-route
# parasitics, and the extracted ones took 16 ps of a 0.15 ns hold margin back
# at the fast corner, so the margin is set 20 ps above the 0.15 ns aimed at.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.17

# Floorplan
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.60

# Liberty's fanout limit of 8 binds the clock tree as well
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' own grid, and lighter global-routing adjustment
export MAKE_TRACKS   = $(FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(FLOW_DIR)/fastroute.tcl

# Filler without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
