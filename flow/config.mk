# ----------------------------------------------------------------------------------------------------------------
# config.mk  ORFS design configuration of the trim register
# ----------------------------------------------------------------------------------------------------------------

export DESIGN_NAME     = quarail_trim_reg
export DESIGN_NICKNAME = quarail_trim_reg
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(QUARAIL_ROOT)/rtl/quarail_trim_reg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(QUARAIL_ROOT)/flow/constraint.sdc

# repair and report at both ends of the kit's corners
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# floorplan
export CORE_UTILIZATION = 25
export PLACE_DENSITY    = 0.60

# The kit's decap cells are left out of the fill, so the fill placed before
# detailed routing stays clean.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# The platform's tracks miss the cells' grid: Metal1 to Metal5 are given
# 0.48 um in x and 0.42 um in y, with a global-route adjustment of 0.3.
export MAKE_TRACKS   = $(QUARAIL_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(QUARAIL_ROOT)/flow/fastroute.tcl

# clock tree, under the kit's fanout limit of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# timing repair after the tree, with the SDC read again on propagated clocks
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(QUARAIL_ROOT)/flow/post_cts.tcl
export QUARAIL_SDC            = $(QUARAIL_ROOT)/flow/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.2
export SETUP_SLACK_MARGIN     = 0.5
