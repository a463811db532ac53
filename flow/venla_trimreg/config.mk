# venla_trimreg in the stock OpenROAD flow (ORFS) on ihp-sg13g2, run by
# benches/flow.py:
#   make -f $FLOW_HOME/Makefile DESIGN_CONFIG=<this file> WORK_HOME=<build folder> finish drc
# The flow's own `make lvs` fails as installed, so it is left out; the logic
# is checked by the Icarus benches (benches/rtl.py) instead.

VENLA_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
VENLA_ROOT := $(abspath $(VENLA_FLOW_DIR)/../..)

export DESIGN_NAME = venla_trimreg
export DESIGN_NICKNAME = venla_trimreg
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(VENLA_ROOT)/rtl/venla_trimreg.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(VENLA_FLOW_DIR)/constraint.sdc

# The stock flow repairs one corner unless given both: slow (1.08 V, 125 C)
# for setup, fast (1.32 V, -40 C) for hold.
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.05

# Six flip-flops and their hold buffers. The platform's power ring wants a
# core of 100 um or more, 20 um inside the die.
export DIE_AREA = 0 0 140 140
export CORE_AREA = 20 20 120 120
export PLACE_DENSITY = 0.35

# Liberty's fanout limit of 8 binds the clock tree too: clusters of 8 sinks
# at most, and buffers on the root every 100 um.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# Tracks on the cells' grid (0.48 um in x, 0.42 um in y) and a routing
# layer adjustment of 0.3.
export MAKE_TRACKS = $(VENLA_FLOW_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(VENLA_FLOW_DIR)/fastroute.tcl

# Fill cells without decap cells, which break rule M1.b. No metal fill: the
# deck's density rules are global or over 800 um windows, and the chip's fill
# around this block meets them (benches/flow.py counts them apart).
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Worst setup and hold slack of each corner, written after the final
# extraction into reports/.../6_corner_slack.rpt for benches/flow.py.
export POST_FINAL_REPORT_TCL = $(VENLA_FLOW_DIR)/corner_slack.tcl

# the detailed router's seed, the flow's only one
export OR_SEED = 1
