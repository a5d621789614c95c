# ==================================================================================================
# config.mk : ORFS design configuration of cal_search
# ==================================================================================================
# CAL_ROOT (the project's root) is exported by flow/flow.tcl.

export DESIGN_NAME        = cal_search
export DESIGN_NICKNAME    = cal_search
export PLATFORM           = ihp-sg13g2

export VERILOG_FILES      = $(CAL_ROOT)/rtl/cal_search.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(CAL_ROOT)/flow/cal_search.sdc
export CAL_SDC            = $(CAL_ROOT)/flow/cal_search.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ---- Liberty: the kit's own views ------------------------------------------------------------------
KIT_LIB                   = $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES     = $(KIT_LIB)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES      = $(KIT_LIB)/sg13g2_stdcell_typ_1p20V_25C.lib

# ---- floorplan ------------------------------------------------------------------------------------
# The power ring needs a core of 100 um and 20 um of die around it.
export DIE_AREA           = 0 0 140 140
export CORE_AREA          = 20 20 120 120
export PLACE_DENSITY      = 0.40
export MAKE_TRACKS        = $(CAL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL      = $(CAL_ROOT)/flow/fastroute.tcl
export FILL_CELLS         = sg13g2_fill_1 sg13g2_fill_2

# ---- clock tree and repair ------------------------------------------------------------------------
# Liberty's fanout limit of 8 holds on the clock tree too.
export CTS_CLUSTER_SIZE   = 8
export CTS_BUF_DISTANCE   = 100
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.3
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL       = $(CAL_ROOT)/flow/post_cts.tcl
export PRE_GLOBAL_ROUTE_TCL = $(CAL_ROOT)/flow/derate.tcl
