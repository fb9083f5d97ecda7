# The logic's top d2d: sixteen lane tiles (flow/lane/config.mk), hardened once, and the shared logic.
DAEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export DESIGN_NAME       = d2d
export DESIGN_NICKNAME   = d2d
export VERILOG_FILES     = $(sort $(wildcard $(DAEL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(DAEL_ROOT)/flow/constraint.sdc
include $(DAEL_ROOT)/flow/common.mk
export CORNERS           = slow fast

# CORNERS OF THE TILES
# The flow hardens the lane once (flow/lane/config.mk) and reads its abstract at each corner.
export BLOCKS            = lane
export SLOW_LIB_FILES   += $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES   += $(ADDITIONAL_FAST_LIBS)
# The tile's fast abstract, whose clock insertion delay the SDC reads (flow/constraint.sdc)
export DAEL_TILE_FAST_LIB = $(BLOCK_FAST_LIBS)

# FLOORPLAN
# Two rows of eight tiles (flow/tiles.tcl), 2.16 um apart, with a channel of 17.28 um between the rows
# for the shared logic, and 4.32 um from each row to the die's edge for the pins across from the tiles.
export DIE_AREA          = 0 0 317.52 99.36
export CORE_AREA         = 2.16 2.16 315.36 97.2
export MACRO_PLACEMENT_TCL = $(DAEL_ROOT)/flow/tiles.tcl
export MACRO_PLACE_HALO  = 1.08 1.08
export PLACE_DENSITY     = 0.50
# Every die pin of a tile's word or code faces the tile's own pin (flow/top_pins.tcl), so it needs no
# buffer of its own; the register bus and the sideband are registered or synchronised at the pins. The
# tiles take their words' hold inside (flow/lane/constraint.sdc), so those pins need few hold buffers.
export PRE_IO_PLACEMENT_TCL = $(DAEL_ROOT)/flow/top_pins.tcl
export DONT_BUFFER_PORTS = 1

# ROUTING
# The top's nets run in the channel, in the rows between the tiles and the die's edges and in the gaps
# between the tiles, and none needs a layer above M5. The detailed router's work grows with the layers
# it holds over the whole die, the tiles included, and its first pass took 16 CPU-minutes on M2 to M5
# against 21 on M2 to M7 (doc/flow.md, Run H). M6 is left to the grid, which straps the tiles.
export MAX_ROUTING_LAYER = M5
