# ============================================================================
# config.mk  ORFS design settings of savor_ctrl
# ============================================================================

# ----------------------------------------------------------------------------
# Design
# ----------------------------------------------------------------------------

export DESIGN_NAME        = savor_ctrl
export DESIGN_NICKNAME    = savor_ctrl
export PLATFORM           = sky130hd

export VERILOG_FILES      = $(SAVOR_ROOT)/rtl/savor_ctrl.sv
export SDC_FILE           = $(SAVOR_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

SAVOR_LIB_DIR             = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(SAVOR_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES     = $(SAVOR_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

export DIE_AREA           = 0 0 90 90
export CORE_AREA          = 10 10 80 80
export PLACE_DENSITY      = 0.40

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

# The SDC budgets the ports against the built clock tree, so it is read again
# after the tree and repair runs there instead of inside the tree step.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(SAVOR_ROOT)/flow/post_cts.tcl
export SAVOR_SDC              = $(SAVOR_ROOT)/flow/constraint.sdc
export HOLD_SLACK_MARGIN      = 0.15
export SETUP_SLACK_MARGIN     = 0.2
