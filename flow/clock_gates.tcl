# Yosys, at ORFS's canonicalize step (SYNTH_CANONICALIZE_TCL): the word-line clock gates of
# rtl/cam_ctrl.sv, an always_latch transparent while CLK is low and an AND with CLK, become the
# kit's sky130_fd_sc_hd__dlclkp_1. Left alone, the stock flow maps them to a dlxtn latch and an and2,
# which the placer may pull apart and the timer checks as a separate latch and gate.

yosys {proc}
yosys {flatten}
yosys {opt_expr}
yosys {opt_clean}

# The latches, their enable and data cones and the ANDs after them, down to single-bit gates: the
# enable mux of proc becomes NOT CLK, and a latch on NOT CLK one transparent while CLK is low.
yosys {techmap t:$dlatch %ci2 t:$dlatch %co2}
yosys {opt_expr -mux_bool -mux_undef -fine}
yosys {opt_merge}
yosys {opt_clean}
yosys {dfflegalize -cell $_DLATCH_N_ x t:$_DLATCH_*}
yosys {opt_expr -fine}
yosys {opt_merge}
yosys {opt_clean}

# A latch whose output reaches anything but its own AND with CLK is not a clock gate and stays.
yosys extract -map $::env(FLOW_DIR)/clock_gate.v

# The controller has no other latch: one left over is a clock gate that the pattern missed.
yosys {select -assert-none t:$_DLATCH_* t:$dlatch}
yosys {select -assert-min 1 t:sky130_fd_sc_hd__dlclkp_1}
