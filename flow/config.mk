# Crusa logic on sky130hd

CRUSA_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
LIBERTY_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = crusa_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CRUSA_ROOT)/rtl/crusa_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(CRUSA_ROOT)/flow/constraint.sdc

# Floorplan
export CORE_UTILIZATION = 25
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY = 0.6

# Repair at both corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.1

# Repair after the tree runs in post_cts.tcl, once the SDC is read again with the clocks
# propagated. The flow has unset SDC_FILE by then, so the path goes under its own name.
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(CRUSA_ROOT)/flow/post_cts.tcl
export CRUSA_SDC = $(CRUSA_ROOT)/flow/constraint.sdc

# Clock tree
# Trees are built on the gated clocks alone. clk reaches its few flops and the clock gates
# straight from its port, because at 32 kHz every buffer on it draws about 1 nW at tt and
# the skew it leaves is a matter for hold repair. Delay buffers that would balance the
# gated trees against clk are left out for the same reason.
export CTS_ARGS = -clk_nets {sync_clk sample_clk event_clk} -sink_clustering_enable \
    -repair_clock_nets -dont_use_dummy_load -no_insertion_delay \
    -sink_clustering_size 50 -sink_clustering_max_diameter 300 \
    -root_buf sky130_fd_sc_hd__clkbuf_2 -buf_list sky130_fd_sc_hd__clkbuf_2
