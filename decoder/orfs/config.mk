# Trim decoder through the stock flow, read by decoder/flow.py with DIVOT_ROOT set
export DESIGN_NAME = divot_decoder
export DESIGN_NICKNAME = divot_decoder
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DIVOT_ROOT)/decoder/divot_decoder.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DIVOT_ROOT)/decoder/orfs/constraint.sdc

# repair at both corners, with the platform's slow and fast Liberty
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05

# The platform's grid puts 40 um of TopMetal1 straps 13.6 um into the core, so we give the core
# 60 um square although the cells fill about a sixth of it.
export DIE_AREA = 0 0 100 100
export CORE_AREA = 20 20 80 80
export PLACE_DENSITY = 0.60
