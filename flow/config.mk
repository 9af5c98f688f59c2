export DESIGN_NAME = mrf_seq
export DESIGN_NICKNAME = mrf_seq
export PLATFORM = sky130hd

export MRF_FLOW_DIR := $(patsubst %/,%,$(dir $(abspath $(DESIGN_CONFIG))))
export VERILOG_FILES = $(MRF_FLOW_DIR)/../rtl/mrf_seq.sv
export SDC_FILE = $(MRF_FLOW_DIR)/mrf_seq.sdc

# CORNERS
# The kit's slowest and fastest views over 1.7 to 1.9 V and -40 to 105 C. The kit has no ss
# view at 1.7 V, so the slow corner is timed at 1.60 V.
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# FLOORPLAN
# Wide enough for one met4 and one met5 strap of the stock grid
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.4

# The macro's own kit buffers sit at every pin of the sequencer. A port buffer on clk
# would also toggle in sleep.
export DONT_BUFFER_PORTS = 1

# CLOCK TREE
# The tree builder is given clk alone, whose one sink is the OR gate, so it adds no
# buffer anywhere and the OR gate drives the flip-flops on gclk itself. A buffered
# tree on gclk added 0.4 to 0.6 ns at the slow corner and left run, launched at the
# falling edge, short of the rising edge.
export CTS_ARGS = -clk_nets clk

# REPAIR
export SETUP_SLACK_MARGIN = 0.1
export HOLD_SLACK_MARGIN = 0.1

# REPEATABILITY
export NUM_CORES = 2
export OR_SEED = 1
