# -----------------------------------------------------------------------------
# config.mk   hoap_sar settings for the stock OpenROAD flow
# -----------------------------------------------------------------------------

export DESIGN_NAME     = hoap_sar
export DESIGN_NICKNAME = hoap_sar
export PLATFORM        = ihp-sg13g2

HOAP_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/../..)

export VERILOG_FILES = $(HOAP_ROOT)/rtl/hoap_sar.sv
export SDC_FILE      = $(HOAP_ROOT)/flow/hoap_sar/hoap_sar.sdc

# =============================================================================
# Corners
# =============================================================================

export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# =============================================================================
# Floorplan and placement
# =============================================================================

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.60

# =============================================================================
# Clock tree and repair
# =============================================================================

# Liberty's fanout limit of 8 holds on clock nets too.
export CTS_CLUSTER_SIZE  = 8
export CTS_BUF_DISTANCE  = 100

export HOLD_SLACK_MARGIN = 0.1

# =============================================================================
# Fill
# =============================================================================

# Decap cells stay out of the fill, which is clean on this kit only without them.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
