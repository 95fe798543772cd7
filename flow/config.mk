# ----------------------------------------------------------------------------
# config.mk: stock OpenROAD flow settings for rx_config
# ----------------------------------------------------------------------------

export DESIGN_NAME     = rx_config
export DESIGN_NICKNAME = rx_config
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES   = $(PROJECT_ROOT)/rtl/rx_config.sv
export SDC_FILE        = $(PROJECT_ROOT)/flow/rx_config.sdc

# Floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# Corners
# The stock flow repairs one corner unless both are named.
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.2

# IHP tracks on the cells' own grid, and a lighter layer adjustment
export MAKE_TRACKS   = $(PROJECT_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(PROJECT_ROOT)/flow/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decaps
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# A block this small gains nothing from more threads, which only spin
export NUM_CORES = 2
