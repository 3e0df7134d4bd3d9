# ------------------------------------------------------------------
# config.mk  stock OpenROAD flow settings of apc_ctrl
# ------------------------------------------------------------------

export DESIGN_NAME        = apc_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/apc_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# The flow's own parser finds the period in the SDC's text, where it is
# a variable, so it is given here.
export ABC_CLOCK_PERIOD_IN_PS = 6431

# The kit's adder map builds the vote counter as a ripple of half adders,
# which missed setup by 2.35 ns at the slow corner. ABC maps it instead.
export ADDER_MAP_FILE         =

# ------------------------------------------------------------------
# Corners
# ------------------------------------------------------------------

KIT_LIBS                  = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(KIT_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ------------------------------------------------------------------
# Floorplan and placement
# ------------------------------------------------------------------

export CORE_UTILIZATION   = 35
export PLACE_DENSITY      = 0.55
export CORE_MARGIN        = 2

# ------------------------------------------------------------------
# Timing repair
# ------------------------------------------------------------------

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1
export TNS_END_PERCENT    = 100

# The input budgets count from the mean clock arrival, which exists only
# once the tree is built. The tree step's own repair is skipped, and
# post_cts.tcl sources the constraints again and repairs after it.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export FLOW_SDC               = $(SDC_FILE)

# conb_1 beside some cells breaks npc.2, so it is padded before every
# legalisation.
export PRE_DETAIL_PLACE_TCL              = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL  = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                       = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL              = $(PROJECT_ROOT)/flow/padding.tcl

# ------------------------------------------------------------------
# Reports
# ------------------------------------------------------------------

export POST_FINAL_REPORT_TCL             = $(PROJECT_ROOT)/flow/corner_slack.tcl
