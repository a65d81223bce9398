# Sibtau sequencer flow configuration

export SIBTAU_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
export SIBTAU_ROOT := $(abspath $(SIBTAU_FLOW)/..)

# Design
export DESIGN_NAME = sibtau_seq
export DESIGN_NICKNAME = sibtau_seq
export PLATFORM = ihp-sg13g2
export VERILOG_FILES = $(SIBTAU_ROOT)/rtl/sibtau_seq.sv
export SDC_FILE = $(SIBTAU_FLOW)/sibtau_seq.sdc
export SYNTH_HDL_FRONTEND = slang

# The flow drops SDC_FILE before the clock tree, so the hook reads this copy of the name
export SIBTAU_SDC := $(SDC_FILE)

# Keep every output out of the source tree
export WORK_HOME = $(SIBTAU_ROOT)/build/flow

# Share the machine
export NUM_CORES = 1

# Corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib

# Floorplan
export CORE_UTILIZATION = 40

# Leave the ports unbuffered
# Every cell leaks into the cell's sleep current, and the outputs reach the analog blocks
# through the kit's buffers anyway.
export DONT_BUFFER_PORTS = 1
export PLACE_DENSITY = 0.60
export MAKE_TRACKS = $(SIBTAU_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SIBTAU_FLOW)/fastroute.tcl

# Clock tree
# Liberty's fanout limit of 8 holds on the clock nets too, so clusters stay at 8 sinks.
# The tree is built without dummy loads, because the flow's final layout pictures stop on
# their open outputs and the step then never ends.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_LIST = sg13g2_buf_1
export CTS_BUF_DISTANCE = 100
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -dont_use_dummy_load \
  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# Timing repair
# The tree's own repair is skipped and redone in the hook after the SDC is read again.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(SIBTAU_FLOW)/post_cts.tcl
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.05

# Fill
# Decap cells are left out, because the fill goes in after detailed routing and the router
# never checks it.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
