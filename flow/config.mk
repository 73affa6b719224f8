# pll_logic on ASAP7, stock ORFS flow
export FLOW_DESIGN_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))

export PLATFORM         = asap7
export DESIGN_NAME      = pll_logic
export DESIGN_NICKNAME  = pll_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES    = $(sort $(wildcard $(FLOW_DESIGN_DIR)/../rtl/*.sv))
export SDC_FILE         = $(FLOW_DESIGN_DIR)/pll_logic.sdc

# corners
# Synthesis maps on the slow libraries. Repair then sees both corners, with a hold margin (ps) for the 5% derate.
export CORNER           = WC
export CORNERS          = slow fast
export SLOW_LIB_FILES   = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES   = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# Setup repair takes the worst endpoint and 5% of the rest, without the last-gasp pass. The design leaves at most one
# failing endpoint at any repair step, so this only shortens a run whose constraints cannot be met.
export TNS_END_PERCENT  = 5
export SKIP_LAST_GASP   = 1

# floorplan
export CORE_UTILIZATION = 50
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.55
