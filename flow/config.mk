# ------------------------------------------------------------------------------
# config.mk    ORFS settings of the calibration logic
# ------------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
KIT_LIB  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME   = calibration
export PLATFORM      = ihp-sg13g2
export VERILOG_FILES = $(FLOW_DIR)/../rtl/calibration.sv
export SDC_FILE      = $(FLOW_DIR)/calibration.sdc

# ------------------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------------------

# The platform carries an older revision of the cell Liberty (0.1.3 against
# the kit's 0.1.4). The kit's files are read instead, so the flow repairs
# against the same views that the slack bench times.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# Hold is repaired to 100 ps to cover the slack bench's 5 % derates.
export HOLD_SLACK_MARGIN = 0.1

# ------------------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------------------

# The core sits on the site and row grid, at least 17.5 um inside the die
# edge, which leaves room for the platform's TopMetal power ring.
export DIE_AREA      = 0 0 140 140
export CORE_AREA     = 17.76 18.9 122.4 120.96
export PLACE_DENSITY = 0.6
export MAKE_TRACKS   = $(FLOW_DIR)/tracks.tcl

# ------------------------------------------------------------------------------
# Clock tree
# ------------------------------------------------------------------------------

# Liberty's fanout limit of 8 binds the clock tree too.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# CTS balances with dummy load cells whose outputs stay unconnected. The SPEF
# has no net for them, and the slack bench refuses a design with unannotated
# drivers, so they are left out. The arguments are otherwise the script's own.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets \
                  -distance_between_buffers $(CTS_BUF_DISTANCE) \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -dont_use_dummy_load

# ------------------------------------------------------------------------------
# Routing and fill
# ------------------------------------------------------------------------------

# Decap cells are left out of the fill.
export FASTROUTE_TCL        = $(FLOW_DIR)/fastroute.tcl
export FILL_CELLS           = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8
export PRE_DETAIL_ROUTE_TCL = $(FLOW_DIR)/fill.tcl
