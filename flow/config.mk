# Threshold search on sky130hd

export DESIGN_NAME = thr_search
export PLATFORM    = sky130hd

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/thr_search.sv
export SDC_FILE      = $(PROJECT_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# small fixed die, wide enough for two met4 and met5 straps
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4

# Repair both Liberty corners, since the stock flow repairs only one. The
# slow corner is the lowest supply below 1.62 V, the fast one the highest
# at or above 1.98 V, both at -40 C to cover -20 C.
export PDK_LIB    = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS    = slow fast
export SLOW_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PDK_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.2

# Pad the tie cell before each legalisation, because conb_1 beside some
# cells breaks the rule npc.2.
export PRE_DETAIL_PLACE_TCL            = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_CTS_TCL                     = $(PROJECT_ROOT)/flow/padding.tcl
export PRE_GLOBAL_ROUTE_TCL            = $(PROJECT_ROOT)/flow/padding.tcl

export OR_SEED = 1
