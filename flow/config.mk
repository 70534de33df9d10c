# ORFS configuration of listra_logic on sky130hd, read from a run copy (FLOW_WORK)
export DESIGN_NAME = listra_logic
export DESIGN_NICKNAME = listra_logic
export PLATFORM = sky130hd

export VERILOG_FILES = $(FLOW_WORK)/rtl/listra_thermo_decode.sv \
                       $(FLOW_WORK)/rtl/listra_edge_capture.sv \
                       $(FLOW_WORK)/rtl/listra_clock_gate.sv \
                       $(FLOW_WORK)/rtl/listra_logic.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(FLOW_WORK)/constraint.sdc

# Without -noabc the adders become slow ripple chains on sky130hd
export SYNTH_ARGS = -noabc

# Both Liberty corners are timed and repaired
LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.2
export SETUP_SLACK_MARGIN = 0.3

# The tree builder would delay the ungated flops to match the trees behind the
# clock gates, and so the capture flops' clock behind the taps. We skip that
# balancing and let the repair fix the paths that leave a gated tree.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -no_insertion_delay

export CORE_UTILIZATION = 35
export PLACE_DENSITY = 0.55
export TNS_END_PERCENT = 100
export NUM_CORES ?= 2
