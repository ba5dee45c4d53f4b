# ORFS design configuration of the CAM controller, read by the stock flow's own Makefile:
#   make -C $FLOW_HOME DESIGN_CONFIG=<this file> WORK_HOME=<project>/build/flow
# flow/run does exactly that; every result, log, object and report lands under build/flow.

FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
export FLOW_DIR

export DESIGN_NAME = cam_ctrl
export PLATFORM    = sky130hd

export VERILOG_FILES      = $(FLOW_DIR)/../rtl/cam_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
# the word-line clock gates become sky130_fd_sc_hd__dlclkp_1 (see the script)
export SYNTH_CANONICALIZE_TCL = $(FLOW_DIR)/clock_gates.tcl

export SDC_FILE = $(FLOW_DIR)/constraint.sdc

# Timing and repair at the kit's slow and fast corners in one session, the views nearest the macro's
# ss_cold (1.62 V, -20 C) and ff_hot (1.98 V, 85 C). Of the two 1.60 V slow views the cold one is also
# the slower for these cells; the two 1.95 V fast views differ by 0.01 ns on the shortest hold path.
KIT_LIB = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(KIT_LIB)/sky130_fd_sc_hd__ff_100C_1v95.lib

# Some margin over the hold repair. The SDC times the ports from the CLK pin, not from the tree, so
# it needs no second reading after CTS, and the stock repair after CTS serves as it is.
export HOLD_SLACK_MARGIN = 0.1

# about 140 cells: at 40% a die of 54 um by 54 um, with room for the 77 pins on its edges
export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.6
export CORE_MARGIN      = 2

# CLK to WL must stay within 1.0 ns at the slow corner: the pins of each side (see the script), no
# buffer between a clock gate and its word-line pin, and the clock gates, which CTS sees as macro
# sinks, in one cluster behind one buffer
export IO_CONSTRAINTS    = $(FLOW_DIR)/pins.tcl
export BUFFER_PORTS_ARGS = -inputs
export CTS_ARGS          = -sink_clustering_enable -repair_clock_nets -macro_clustering_size 16 -macro_clustering_max_diameter 100

# One thread: on a design this small, OpenMP's threads cost the placer a hundred times its own work
export NUM_CORES = 1

# per-corner slack, CLK to each output and unrouted nets, for tools/flow_bench
export POST_FINAL_REPORT_TCL = $(FLOW_DIR)/figures.tcl
