#-------------------------------------------------------------------------------
# config.mk   OpenROAD flow settings for guerun_ctrl
#-------------------------------------------------------------------------------
FLOW_CONFIG_DIR := $(abspath $(dir $(DESIGN_CONFIG)))

#-------------------------------------------------------------------------------
# Design
#-------------------------------------------------------------------------------
export DESIGN_NAME     = guerun_ctrl
export DESIGN_NICKNAME = guerun_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(abspath $(FLOW_CONFIG_DIR)/../rtl/guerun_ctrl.sv)
export SDC_FILE           = $(FLOW_CONFIG_DIR)/guerun_ctrl.sdc
export SYNTH_HDL_FRONTEND = slang
export ABC_CLOCK_PERIOD_IN_PS = 1000000

#-------------------------------------------------------------------------------
# Corners
#-------------------------------------------------------------------------------
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES    = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

#-------------------------------------------------------------------------------
# Floorplan
#-------------------------------------------------------------------------------
# The stock power ring needs a core of about 100 um.
export DIE_AREA      = 0 0 150 150
export CORE_AREA     = 20 20 130 130
export PLACE_DENSITY = 0.4

#-------------------------------------------------------------------------------
# Clock tree
#-------------------------------------------------------------------------------
# Liberty allows a fanout of 8, on clock nets too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

#-------------------------------------------------------------------------------
# Finishing
#-------------------------------------------------------------------------------
# Decap cells beside other cells break rule M1.b, so only fillers are used.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
