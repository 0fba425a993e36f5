export PLATFORM         = asap7
export DESIGN_NAME      = cmu_ctrl
export DESIGN_NICKNAME  = clockmult_logic

# the IP's analog blocks and the kit cells around them are LVT
export ASAP7_USE_VT     = LVT
export CORNER           = WC

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(CLOCKMULT_ROOT)/rtl/*.sv))
export SDC_FILE         = $(CLOCKMULT_ROOT)/flow/constraint.sdc

# each corner repaired, not only the synthesis one
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)

# about 1500 cells: a small square, loosely placed (density 0.40 left 220 violations
# after the first routing pass where 0.45 left 252)
export CORE_UTILIZATION = 30
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 1
export PLACE_DENSITY    = 0.40

# hold repaired with some room at both corners
export HOLD_SLACK_MARGIN  = 20
export SETUP_SLACK_MARGIN = 20
export SKIP_LAST_GASP   = 1

# each corner's worst slacks and the derate in force, after the final report
export POST_FINAL_REPORT_TCL = $(CLOCKMULT_ROOT)/flow/corners.tcl

# the router takes the pin access that global routing stored (the same layout, one pass less)
export DETAILED_ROUTE_ARGS = -no_pin_access -droute_end_iter 64 -verbose 1 -drc_report_iter_step 5
