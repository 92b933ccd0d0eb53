# ----------------------------------------------------------------------------
# config.mk    Stock ORFS settings of the trim search
# ----------------------------------------------------------------------------

ALSIB_ROOT ?= $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = alsib_trim_sar
export DESIGN_NICKNAME    = alsib_trim_sar
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(ALSIB_ROOT)/rtl/alsib_trim_sar.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(ALSIB_ROOT)/flow/constraint.sdc
export ABC_CLOCK_PERIOD_IN_PS = 20000

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# The met5 straps of the stock grid are 27.2 um apart, so the core is
# made wide enough for two of them.
export DIE_AREA      = 0 0 80 80
export CORE_AREA     = 10 10 70 70
export PLACE_DENSITY = 0.50

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.10
export SKIP_CTS_REPAIR_TIMING = 1
export ALSIB_SDC_FILE         = $(SDC_FILE)
export ALSIB_PADDING_TCL      = $(ALSIB_ROOT)/flow/padding.tcl

export PRE_GLOBAL_PLACE_TCL          = $(ALSIB_PADDING_TCL)
export PRE_DETAIL_PLACE_TCL          = $(ALSIB_PADDING_TCL)
export PRE_REPAIR_TIMING_POST_PLACE_TCL = $(ALSIB_PADDING_TCL)
export PRE_CTS_TCL                   = $(ALSIB_PADDING_TCL)
export PRE_GLOBAL_ROUTE_TCL          = $(ALSIB_PADDING_TCL)
export POST_CTS_TCL                  = $(ALSIB_ROOT)/flow/post_cts.tcl

# ----------------------------------------------------------------------------
# Run
# ----------------------------------------------------------------------------

export NUM_CORES = 2
