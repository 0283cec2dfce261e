# ============================================================================
# config.mk   OpenROAD flow settings of the converter logic
# ============================================================================
FLOW_DIR    := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))
PROJECT_DIR := $(patsubst %/,%,$(dir $(FLOW_DIR)))
KIT_LIB     := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------
export DESIGN_NAME        = snipt_logic
export PLATFORM           = sky130hd
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_DIR)/snipt_logic.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Synthesis, floorplan and repair
# ----------------------------------------------------------------------------
# ABC would take whichever period comes first in the SDC, so it is given the
# counter's. Without -noabc, Yosys's quick abc pass flattens the counter's
# carry tree before the kit's half adders are extracted, and the ripple chain
# of ten half adders that results misses 3.8 ns by 0.44 ns at the slow corner.
export ABC_CLOCK_PERIOD_IN_PS = 3800
export SYNTH_ARGS             = -noabc
export CORE_UTILIZATION       = 40
export PLACE_DENSITY          = 0.60
export HOLD_SLACK_MARGIN      = 0.05
export SETUP_SLACK_MARGIN     = 0.05

# Power of a reading is reported at tt, by flow/report.tcl alone
export TYPICAL_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__tt_025C_1v80.lib
