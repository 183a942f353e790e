# Sequencer on the ihp-sg13g2 platform

SEQUENCER_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_ROOT := $(abspath $(SEQUENCER_DIR)/../..)
KIT_LIBERTY := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(PROJECT_ROOT)/rtl/sequencer.sv
export SDC_FILE = $(SEQUENCER_DIR)/sequencer.sdc

# Time and repair at the kit's slow and fast corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_fast_1p32V_m40C.lib
export LIB_FILES = $(KIT_LIBERTY)/sg13g2_stdcell_typ_1p20V_25C.lib

# Keep the delay cells and drivers that the RTL places by name, with no port buffers
# after its own output drivers
export PRE_FLOORPLAN_TCL = $(SEQUENCER_DIR)/keep_cells.tcl
export DONT_BUFFER_PORTS = 1

# Place without the timing-driven mode, whose repair stops with RSZ-3006 when a net
# (RST_N) has loads on kept cells
export GPL_TIMING_DRIVEN = 0

# Floorplan
export CORE_UTILIZATION = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.55

# Tracks on the cells' grid and a lighter layer adjustment (signoff help closing)
export MAKE_TRACKS = $(SEQUENCER_DIR)/make_tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_DIR)/fastroute.tcl

# Clock tree within the Liberty fanout limit of 8, on the registers' clock net only.
# Traced further, through the delay cells and pulse gates, TritonCTS stops with a
# segmentation fault on the nets that reach output ports.
# The tree is built without non-default rules, since repair_timing after it stops with
# ODB-0445 otherwise (signoff help closing).
export CTS_ARGS = -clk_nets clock -sink_clustering_enable -sink_clustering_size 8 \
  -distance_between_buffers 100 -repair_clock_nets -apply_ndr none
export PRE_CTS_TCL = $(SEQUENCER_DIR)/cts_release.tcl
export POST_CTS_TCL = $(SEQUENCER_DIR)/cts_repair.tcl
export SKIP_CTS_REPAIR_TIMING = 1

# SDC_FILE is unset by the later stages, so pass it and this folder under names of their own
export SEQUENCER_SDC = $(SDC_FILE)
export SEQUENCER_DIR

export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT = 100

# The constraints are written on gate pins, so the repair must not swap a gate's inputs
# or clone a gate, which would move a check or an exception onto another signal
export SKIP_PIN_SWAP = 1
export SKIP_GATE_CLONING = 1

# Filler cells without decap cells, and metal fill
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
export USE_FILL = 1
