DAEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/../..)

# DESIGN
# The top's BLOCKS rule looks for the block's results under the top's nickname and the block's name.
export PLATFORM          = asap7
export DESIGN_NAME       = lane_cal
export DESIGN_NICKNAME   = d2d_lane_cal
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     = $(sort $(wildcard $(DAEL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(DAEL_ROOT)/flow/lane_cal/constraint.sdc
export DAEL_SDC          = $(SDC_FILE)
export ASAP7_USE_VT      = LVT
export ABC_AREA          = 1

# CORNERS
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# The top's synthesis reads the tile as a black box from <block>_typ.lib, which the abstract step
# writes only for a corner named typ. That step alone gets the typical corner as a third one.
ifeq ($(MAKECMDGOALS),do-generate_abstract)
export CORNERS           = slow fast typ
export TYP_LIB_FILES     = $(TC_NLDM_LIB_FILES)
endif

# FLOORPLAN
# The tile is 43.2 um square, a whole number of 0.432 um steps across (the lowest common multiple of
# the site and of the M3 and M5 pitches) and of 2.16 um steps up (rows, M2 and M4), so the top can
# place it on any such step with every pin on its own track. The 5871 cells of synthesis (795 um2)
# then fill 47 % of the core.
export DIE_AREA          = 0 0 43.2 43.2
export CORE_AREA         = 1.08 1.08 42.12 42.12
export PLACE_DENSITY     = 0.65

# GRID AND LAYERS
# The tile's grid ends in an M4/M5 ring with its pins on M5. M6 and up belong to the top, whose M6
# stripes cross the tile and strap its M5 pins, so the tile routes on M2 to M5 only.
export PDN_TCL           = $(PLATFORM_DIR)/openRoad/pdn/BLOCK_grid_strategy.tcl
export MAX_ROUTING_LAYER = M5

# PLACEMENT AND REPAIR
# The same settings as the top, for the same reasons (flow/config.mk).
export GPL_TIMING_DRIVEN = 0
export REMOVE_ABC_BUFFERS = 1
export HOLD_SLACK_MARGIN = 20
export TNS_END_PERCENT   = 1
export SKIP_LAST_GASP    = 1
export SKIP_CTS_REPAIR_TIMING = 1
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL      = $(DAEL_ROOT)/flow/post_cts.tcl
export SKIP_REPORT_METRICS = 1

# FINISH
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(DAEL_ROOT)/flow/corner_report.tcl
