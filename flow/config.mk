# Conversion control on sg13g2_stdcell

export DESIGN_NAME     = fractia_ctrl
export DESIGN_NICKNAME = fractia_ctrl
export PLATFORM        = ihp-sg13g2

export VERILOG_FILES      = $(FRACTIA_ROOT)/rtl/fractia_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(FRACTIA_ROOT)/flow/constraint.sdc

# Repair both timing corners
export CORNERS           = slow fast
export HOLD_SLACK_MARGIN = 0.1

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Liberty's fanout limit of 8 binds the clock tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Decap cells break rule M1.b
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

export OR_SEED = 1
