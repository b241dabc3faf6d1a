# Sequencer through the stock ORFS flow on ihp-sg13g2, run by scripts/flow.sh
SEQUENCER_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
SEQUENCER_ROOT := $(abspath $(SEQUENCER_FLOW)/..)

export DESIGN_NAME = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(SEQUENCER_ROOT)/rtl/sequencer.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(SEQUENCER_FLOW)/constraint.sdc

# timing at both ends of the kit's Liberty
export CORNERS = slow fast
export SLOW_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_slow_1p08V_125C.lib
export FAST_LIB_FILES = $(PLATFORM_DIR)/lib/sg13g2_stdcell_fast_1p32V_m40C.lib
export HOLD_SLACK_MARGIN = 0.1

# small floorplan, switched supply vdd_logic
export CORE_UTILIZATION = 35
export CORE_MARGIN = 4
export PLACE_DENSITY = 0.5
export PDN_TCL = $(SEQUENCER_FLOW)/pdn.tcl
export PWR_NETS_VOLTAGES = vdd_logic 1.08
export GND_NETS_VOLTAGES = vss 0.0

# The kit's decap cells leak, so empty rows take fill cells only.
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2 sg13g2_fill_4 sg13g2_fill_8

# output port buffers as the benches' RTL view has them
export POST_GLOBAL_PLACE_TCL = $(SEQUENCER_FLOW)/port_buffers.tcl

# Liberty's fanout limit of 8 holds on the clock tree too. The tree runs at 32 kHz, so small
# buffers serve and save their leakage.
export CTS_CLUSTER_SIZE = 8
export CTS_BUF_DISTANCE = 100
export CTS_BUF_LIST = sg13g2_buf_1

# netlist with supply pins for scripts/routed_spice.tcl
export POST_FINAL_REPORT_TCL = $(SEQUENCER_FLOW)/final_netlist.tcl

# tracks on the cells' grid, and routing headroom
export MAKE_TRACKS = $(SEQUENCER_FLOW)/tracks.tcl
export FASTROUTE_TCL = $(SEQUENCER_FLOW)/fastroute.tcl

export NUM_CORES = 1
