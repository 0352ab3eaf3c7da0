# ════════════════════════════════════════════════════════════════════════════
#  config.mk              ORFS configuration of the control logic
# ════════════════════════════════════════════════════════════════════════════

PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)

# ── Design ────────────────────────────────────────────────────────────────

export PLATFORM           = asap7
export DESIGN_NAME        = txc_ctrl
export DESIGN_NICKNAME    = txc_ctrl
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/ip/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export ABC_AREA           = 1
export SDC_FILE           = $(PROJECT_ROOT)/flow/constraint.sdc

# SDC_FILE is unset once the tree is built, so the post-CTS repair reads
# the constraints under this name.
export TXC_SDC_FILE       = $(PROJECT_ROOT)/flow/constraint.sdc

# ── Corners ───────────────────────────────────────────────────────────────

# Synthesis maps at the slow corner; every later repair sees both.
export CORNER             = WC
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)

# ── Floorplan ─────────────────────────────────────────────────────────────

export CORE_UTILIZATION   = 40
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.60

# One free site beside each cell eases the router's pin access on M1 and M2.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Every path has ample setup slack, so placement is neither timing nor
# routability driven.
export GPL_TIMING_DRIVEN      = 0
export GPL_ROUTABILITY_DRIVEN = 0

# ── Timing repair ─────────────────────────────────────────────────────────

# The flow's own repair after CTS is replaced by post_cts.tcl, which
# reads the constraints again with the tree built.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(PROJECT_ROOT)/flow/post_cts.tcl
export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 5

# ── Final report ──────────────────────────────────────────────────────────

# The grid's drop is not a figure of this flow.
export PWR_NETS_VOLTAGES      =
export GND_NETS_VOLTAGES      =

# ── Stage reports ─────────────────────────────────────────────────────────

# The bench reads none of the stage metrics, which cost about a minute of
# timing updates over the stages.
export SKIP_REPORT_METRICS    = 1
