export DESIGN_NAME = goda_logic
export DESIGN_NICKNAME = goda_logic
export PLATFORM = ihp-sg13g2

export GODA_ROOT := $(abspath $(dir $(DESIGN_CONFIG))..)
export VERILOG_FILES = $(GODA_ROOT)/rtl/goda_logic.sv
export SDC_FILE = $(GODA_ROOT)/flow/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# repair at both ends, each with its own library
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# the platform's TopMetal1 straps need a core at least 54 um wide
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.6

# the kit's fanout limit of 8 holds on the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# decap cells break the routed checks, plain fillers do not
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
