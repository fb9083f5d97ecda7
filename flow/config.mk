DAEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export PLATFORM          = asap7
export DESIGN_NAME       = d2d
export DESIGN_NICKNAME   = d2d
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     = $(filter-out %/lane_cal.sv,$(sort $(wildcard $(DAEL_ROOT)/rtl/*.sv))) $(LANE_PORTS)
export SDC_FILE          = $(DAEL_ROOT)/flow/constraint.sdc
export ASAP7_USE_VT      = LVT

# Every lane_cal is one hardened tile (flow/lane_cal), run through the whole flow once and placed
# sixteen times from its abstract.
export BLOCKS            = lane_cal

# The top's synthesis sees lane_cal through its Liberty view, and yosys-slang gives every instance of
# a black box the parameters of the module's body. lane_cal's localparams then fail the hierarchy
# check against the Liberty cell, which has none, so the top reads only the module's port list, cut
# from the RTL at each run.
LANE_PORTS := $(WORK_HOME)/objects/$(PLATFORM)/$(DESIGN_NICKNAME)/base/lane_cal_ports.sv
$(LANE_PORTS): $(DAEL_ROOT)/rtl/lane_cal.sv
	mkdir -p $(dir $@)
	{ echo "// Port list of lane_cal, cut from rtl/lane_cal.sv by flow/config.mk"; \
	  sed -n '/^module lane_cal/,/^);/p' $<; echo endmodule; } > $@

# Hold repair stops with ODB-1200 on the SN pin of a half adder (HAxp5) in this OpenROAD, so adders
# are left to ABC instead of the platform's adder cells.
export ADDER_MAP_FILE    =

# On the flat design of 76 000 cells, ABC's area script mapped in under five minutes, and the speed
# script ran past seven and left the deepest path no shorter (doc/notes/flow-run-time.md).
export ABC_AREA          = 1

# The flow unsets SDC_FILE after synthesis, so the clock-tree step finds the SDC under its own name.
export DAEL_SDC          = $(SDC_FILE)

# CORNERS
# Synthesis maps at the slow corner; every later step times slow and fast together.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES) $(ADDITIONAL_SLOW_LIBS)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES) $(ADDITIONAL_FAST_LIBS)

# FLOORPLAN
# The sixteen tiles stand in a 4 by 4 array with 8.64 um channels between them and around them
# (flow/tiles.tcl), which hold the top's own cells. Each tile's pins then lie on the top's
# tracks.
export DIE_AREA          = 0 0 220.32 220.32
export CORE_AREA         = 2.16 2.16 218.16 218.16
export PLACE_DENSITY     = 0.60
export MACRO_PLACEMENT_TCL = $(DAEL_ROOT)/flow/tiles.tcl
export MACRO_PLACE_HALO  = 2 2

# PLACEMENT
# Timing-driven placement buffered the whole flat design twice inside the placer, over five minutes
# at 76 000 cells; the separate repair steps after it buffer once and repair the timing instead.
export GPL_TIMING_DRIVEN = 0

# TIMING REPAIR
# Before placement, rst_n's loads (every register) hang on one unbuffered net, and the floorplan's
# repair (which may not insert buffers) loops on that net's recovery paths. The floorplan only removes
# ABC's buffers instead, and the placement's repair_design builds the reset's buffer tree.
export REMOVE_ABC_BUFFERS = 1
# Hold is repaired 20 ps past zero, so that the detailed route's own extraction keeps it positive.
export HOLD_SLACK_MARGIN = 20
# The RTL's deepest paths miss 1 GHz at the slow corner by far (doc/notes/flow-lane-depth.md), so
# setup repair works on the worst 1 % of the failing endpoints only.
export TNS_END_PERCENT   = 1
export SKIP_LAST_GASP    = 1
export SKIP_CTS_REPAIR_TIMING = 1
# The repair after global routing is skipped for the same reason; the hold margin above covers the
# move from placement to routed parasitics.
export SKIP_INCREMENTAL_REPAIR = 1
export POST_CTS_TCL      = $(DAEL_ROOT)/flow/post_cts.tcl

# REPORTS
# report_metrics cost two and a half minutes at each step of the flat design (at the floorplan, before
# any buffering, most of all), so it is skipped and flow/corner_report.tcl reports timing and size.
export SKIP_REPORT_METRICS = 1

# FINISH
# The drop analysis of the stock grid is no figure of this flow, so the final step leaves it out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(DAEL_ROOT)/flow/corner_report.tcl
