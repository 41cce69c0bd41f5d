# ============================================================================
# config.mk   OpenROAD flow settings of rx_logic on asap7
# ============================================================================

FLOW_DIR     := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(FLOW_DIR)/..)

export PLATFORM           = asap7
export DESIGN_NAME        = rx_logic
export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FLOW_DIR)/constraint.sdc

# ----------------------------------------------------------------------------
# Synthesis
# ----------------------------------------------------------------------------

# The platform maps adders to ripple chains of FA and HA cells, whose carries
# miss 800 ps at the slow corner, so Yosys and ABC build them from gates.
export ADDER_MAP_FILE =

# With RVT cells alone the sequencer's compare trees stay about 400 ps short
# at the slow corner, so synthesis and repair may also take SLVT cells.
export ASAP7_USE_VT = RVT SLVT

# ----------------------------------------------------------------------------
# Corners
# ----------------------------------------------------------------------------

export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

# ----------------------------------------------------------------------------
# Floorplan and placement
# ----------------------------------------------------------------------------

# about 8,300 cells from synthesis, 58 % of the core after repair
export CORE_UTILIZATION  = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.65

# ----------------------------------------------------------------------------
# Timing repair
# ----------------------------------------------------------------------------

export SETUP_SLACK_MARGIN     = 20
export HOLD_SLACK_MARGIN      = 20
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL           = $(FLOW_DIR)/post_cts.tcl
export RX_LOGIC_SDC           = $(SDC_FILE)

# detailed router, the flow's only seed
export OR_SEED = 7
