export DESIGN_NAME = ikabin_logic
export DESIGN_NICKNAME = ikabin_logic
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(DESIGN_DIR)/../rtl/sar_sequencer.sv \
                       $(DESIGN_DIR)/../rtl/cal_engine.sv \
                       $(DESIGN_DIR)/../rtl/ikabin_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(DESIGN_DIR)/ikabin_logic.sdc
export IKABIN_SDC = $(SDC_FILE)

export CORNERS = slow fast
export ABC_AREA = 1
export CORE_UTILIZATION = 45
export PLACE_DENSITY = 0.6
export TNS_END_PERCENT = 100

export MAKE_TRACKS = $(DESIGN_DIR)/make_tracks.tcl

# empty, so that the floorplan step sets the routing layers and this adjustment itself; the
# platform's own script and a project script at 0.3 left global routing with nearly all vertical
# wiring on Metal2, where detailed routing started from about 5,000 violations
export FASTROUTE_TCL =
export ROUTING_LAYER_ADJUSTMENT = 0.6

# leaves within the Liberty fanout of 8
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100

# no delay buffers, which would bring the sequencer's short tree up to the latency of
# the engine's gated tree and make the DAC switch outputs late
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay \
                  -sink_clustering_size $(CTS_CLUSTER_SIZE) -distance_between_buffers $(CTS_BUF_DISTANCE)

# timing repair once the SDC is read again with the built tree
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(DESIGN_DIR)/post_cts.tcl

# the flow times both corners in one session, where the gated clock's latency mixes them,
# so hold is repaired with a margin; the report then times each corner alone. A margin of
# 0.15 ns brought in about 2,600 hold buffers, 0.1 ns about 30
export HOLD_SLACK_MARGIN = 0.1

# no decap cells, because the fillers go in after detailed routing
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2
