DAEL_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# DESIGN
export PLATFORM          = asap7
export DESIGN_NAME       = d2d
export DESIGN_NICKNAME   = d2d
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES     = $(sort $(wildcard $(DAEL_ROOT)/rtl/*.sv))
export SDC_FILE          = $(DAEL_ROOT)/flow/constraint.sdc
export ASAP7_USE_VT      = LVT

# Hold repair stops with ODB-1200 on the SN pin of a half adder (HAxp5) in this OpenROAD, so adders
# are left to ABC instead of the platform's adder cells.
export ADDER_MAP_FILE    =

# ABC's speed script took 214 s of a 6 min synthesis of d2d, and the area script 63 s of 3 min.
export ABC_AREA          = 1

# The flow unsets SDC_FILE after synthesis, so the clock-tree step finds the SDC under its own name.
export DAEL_SDC          = $(SDC_FILE)

# CORNERS
# Synthesis maps at the slow corner; every later step times slow and fast together.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.50

# PLACEMENT AND TIMING REPAIR
# Hold is repaired 20 ps past zero, so that the detailed route's own extraction keeps it positive.
export HOLD_SLACK_MARGIN = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL      = $(DAEL_ROOT)/flow/post_cts.tcl

# REPORTS
# report_metrics times the design at both corners at the end of every step, so it is skipped and
# flow/corner_report.tcl reports timing and size once, after the route.
export SKIP_REPORT_METRICS = 1

# FINISH
# The drop analysis of the stock grid is no figure of this flow, so the final step leaves it out.
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export POST_FINAL_REPORT_TCL = $(DAEL_ROOT)/flow/corner_report.tcl
