export DESIGN_NAME = wake_seq
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PLACO_ROOT)/rtl/wake_seq.sv
export SDC_FILE = $(PLACO_ROOT)/flow/wake_seq.sdc
export SYNTH_HIERARCHICAL = 0

# a small fixed die; the sequencer is about twenty cells
export DIE_AREA = 0 0 60 60
export CORE_AREA = 17.5 17.5 42.5 42.5
export PLACE_DENSITY = 0.6

# repair and time at both Liberty corners
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Liberty's fanout limit of 8 binds the tree too
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
