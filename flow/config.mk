# gismon_logic through the stock ORFS flow on asap7
GISMON_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM           = asap7
export DESIGN_NAME        = gismon_logic
export DESIGN_NICKNAME    = gismon_logic

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(addprefix $(GISMON_ROOT)/,$(shell cat $(GISMON_ROOT)/rtl/gismon_logic.f))
export SDC_FILE           = $(GISMON_ROOT)/flow/constraint.sdc

# Synthesis maps to the slow libraries. The platform defaults to the fast ones.
export CORNER             = WC
export ABC_AREA           = 1

# Yosys' own adders in place of the kit's full-adder cells. The full-adder chains left the
# modulator's three cascaded 24-bit sums at 2.26 ns on the slow libraries, over the 2 ns fb cycle.
export ADDER_MAP_FILE     =

# repair at both ends of the kit
export CORNERS            = slow fast
export SLOW_LIB_FILES     = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES     = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN  = 20
# Setup is repaired with 30 ps to spare, because timing.tcl times each corner on its own and
# has read a few ps less than the flow's repair did.
export SETUP_SLACK_MARGIN = 30

# floorplan
export CORE_UTILIZATION   = 30
export CORE_ASPECT_RATIO  = 1
export CORE_MARGIN        = 2
export PLACE_DENSITY      = 0.55

# One site of padding each side cut pin access from 40 s to 13 s and the router's
# first-pass violations from about 460 to 410 on this block.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 2
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1
