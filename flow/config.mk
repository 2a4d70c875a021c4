# unmurk_ctrl through OpenROAD-flow-scripts on asap7, as installed in $FLOW_HOME.
# Read by benches/flow.py, which runs the flow's Makefile in a run folder under
# build/ with UNMURK_ROOT set to the project's root.
export PLATFORM        = asap7
export DESIGN_NAME     = unmurk_ctrl
export DESIGN_NICKNAME = unmurk_ctrl

# The SystemVerilog as CI's lint and synthesis read it: every file of rtl/,
# through read_slang with SYNTHESIS defined (the flow's slang front end).
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(UNMURK_ROOT)/rtl/*.sv))
export SDC_FILE           = $(UNMURK_ROOT)/flow/unmurk_ctrl.sdc

# Synthesis at the slow corner; timing and repair at slow and fast.
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
# ABC's target: the word clock (the SDC's fastest), in ps.
export ABC_CLOCK_PERIOD_IN_PS = 640
# No half-adder map: it makes ripple chains of the counters.
export ADDER_MAP_FILE =

# Floorplan.  The detailed router's time, most of the flow's, falls with the cells'
# density: at 45 % and a placement density of 0.60 the router's first pass left 2432
# violations and the flow took 93 CPU minutes; at 35 % and 0.45, 1870 and 67 CPU minutes,
# with the slack at both corners as large (notes: the logic's flow and its cost).
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45
# One site of padding on each side of every cell at detailed placement (and at the
# tree builder's and global route's legalisation): no two cells abut.  Pin access, which
# works out the access of abutting cells together, then took 15 s in the global route
# step and 19 CPU s in the router's instead of 129 s and 140 CPU s, the router's first
# pass left 1664 violations instead of 1856, and the flow took 2251 CPU s instead of
# 2555 (by hand, 3 threads; notes: the logic's flow and its cost).
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
# Two sites a side were tried and not kept: the first pass left 1448 violations
# instead of 1412 and the routed wire grew from 30.5 to 31.3 mm (trial 10 of the notes).

# Global routing's capacities: flow/fastroute.tcl in place of the platform's
# fastroute.tcl, which counts 75 % of every layer's tracks; here 15 % of M2's and M3's
# and half of M4's to M7's.  The guides leave M2 and M3 to pin access, M2 and M3 carry
# 38 % of the routed wire instead of 88 %, and the detailed router on the same logic
# took 1893 CPU s instead of 2319 (-18 %; one thread each, side by side): its first pass
# 789 CPU s instead of 943 (1412 violations left instead of 1664), its second as long
# (62 left instead of 131), the passes after it 151 CPU s instead of 395.  The slack at
# both corners stayed as large (notes: the logic's flow and its cost).
export FASTROUTE_TCL = $(UNMURK_ROOT)/flow/fastroute.tcl

# Timing repair margins (ps).
export SETUP_SLACK_MARGIN = 10
export HOLD_SLACK_MARGIN  = 10

# Reports that no row reads, skipped: the final step's IR-drop analysis (the
# platform's PWR_NETS_VOLTAGES and GND_NETS_VOLTAGES left empty) and every step's
# metrics report (timing, power and clock skew at floorplan, place, cts, grt and
# finish).  Each step run again on the same logic with and without them, back to back:
# the final step 28 CPU s instead of 66 (IR drop 14, metrics 22) with the same slacks,
# floorplan 8 fewer, detailed placement 23, cts 29, grt 32: some 130 CPU s a run.
# flow/final_corners.tcl prints the design area that the metrics report printed
# (notes: the logic's flow and its cost).
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =
export SKIP_REPORT_METRICS = 1

# The final report step also times each corner on its own (flow/final_corners.tcl).
export POST_FINAL_REPORT_TCL = $(UNMURK_ROOT)/flow/final_corners.tcl
