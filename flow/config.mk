# ORFS design configuration of hs_logic on ihp-sg13g2

FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_CONFIG_DIR)/..)
KIT_LIB_DIR     := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME     = hs_logic
export DESIGN_NICKNAME = hs_logic
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_DIR)/rtl/*.sv))
export SDC_FILE           = $(FLOW_CONFIG_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# The platform's Liberty is release 0.1.3, so every corner points at the kit's 0.1.4.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIB_DIR)/sg13g2_stdcell_fast_1p32V_m40C.lib
export TYP_LIB_FILES  = $(KIT_LIB_DIR)/sg13g2_stdcell_typ_1p20V_25C.lib
export LIB_FILES      = $(TYP_LIB_FILES)

# The platform reads no period from an SDC variable.
export ABC_CLOCK_PERIOD_IN_PS = 5000

# Every cell toggles on the supply, and the slack is large, so synthesis maps for area.
export ABC_AREA = 1

# Floorplan
export CORE_UTILIZATION = 60
export PLACE_DENSITY    = 0.85
export MAKE_TRACKS      = $(FLOW_CONFIG_DIR)/make_tracks.tcl
export FASTROUTE_TCL    = $(FLOW_CONFIG_DIR)/fastroute.tcl

# Timing-driven placement buffers nets that the slack never needed.
export GPL_TIMING_DRIVEN = 0

# Every port buffer toggles with its net, so the ports stay unbuffered.
export DONT_BUFFER_PORTS = 1

# Timing repair
export HOLD_SLACK_MARGIN  = 0.03
export SETUP_SLACK_MARGIN = 0.1

# Clock tree
# The hook picks the gated nets that need a tree and builds it on those alone.
export PRE_CTS_TCL      = $(FLOW_CONFIG_DIR)/pre_cts.tcl
export POST_CTS_TCL     = $(FLOW_CONFIG_DIR)/post_cts.tcl
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Fill without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
