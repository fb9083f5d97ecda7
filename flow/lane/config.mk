# One lane as a hardened tile, placed sixteen times by the top's flow (flow/config.mk, flow/tiles.tcl).
DAEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# DESIGN
export DESIGN_NAME       = lane
export DESIGN_NICKNAME   = d2d_lane
export VERILOG_FILES     = $(addprefix $(DAEL_ROOT)/rtl/,dael_pkg.sv lane.sv prbs7_chk.sv prbs7_gen.sv scan_track.sv)
export SDC_FILE          = $(DAEL_ROOT)/flow/lane/constraint.sdc
include $(DAEL_ROOT)/flow/common.mk

# CORNERS
# As the top. The abstract also gets a typical view, which the top's synthesis reads to know the tile.
export TYP_LIB_FILES     = $(TC_NLDM_LIB_FILES)
ifneq ($(filter do-generate_abstract,$(MAKECMDGOALS)),)
export CORNERS           = typ slow fast
else
export CORNERS           = slow fast
endif

# FLOORPLAN
# 36.72 um square (136 rows), the core one 1.08 um inside it for the tile's power ring. The tile
# routes on M2 to M5 only, so that the top routes over it on M6 and M7 and straps it on M6.
export DIE_AREA          = 0 0 36.72 36.72
export CORE_AREA         = 1.08 1.08 35.64 35.64
export PLACE_DENSITY     = 0.50
export MAX_ROUTING_LAYER = M5
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
# Words and codes on the top edge, which faces the die's edge, the chains on the sides, the rest on
# the bottom edge.
export PRE_IO_PLACEMENT_TCL = $(DAEL_ROOT)/flow/lane/pins.tcl

# PLACEMENT AND TIMING REPAIR
# A site of padding on each side of every cell in detailed placement leaves the router room at the
# pins: the tile's detailed route took 7.5 CPU-minutes with it and 11.9 without (doc/flow.md, Run H).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Setup is repaired 20 ps past zero too: the routed tile is placed sixteen times and timed again only
# through its abstract.
export SETUP_SLACK_MARGIN = 20
