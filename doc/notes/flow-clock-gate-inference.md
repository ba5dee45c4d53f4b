# Word-line clock gates mapped to a latch and an AND gate

The stock flow's synthesis maps each word-line clock gate of rtl/cam_ctrl.sv, an always_latch
transparent while CLK is low and an AND of its output with CLK, to a sky130_fd_sc_hd__dlxtn_1 and an
and2_1: 16 of each, where the design review asks for the kit's integrated clock gate, dlclkp.

**Cause.** Yosys infers a latch and an AND gate from the RTL; it has no pass that recognises the pair as
a clock gate, and the platform's latch map turns the latch into dlxtn. The two cells are then placed
apart, and the timer checks the latch and the gate's clock-gating condition separately.

**Fix.** flow/clock_gates.tcl, ORFS's SYNTH_CANONICALIZE_TCL, brings the latches, their enables and the
ANDs after them down to single-bit gates, makes each latch one that is transparent while CLK is low, and
replaces each latch whose output feeds nothing but its AND with CLK by dlclkp_1 (Yosys's extract pass on
the pattern in flow/clock_gate.v). The script fails if a latch is left. The RTL is unchanged, and no
wrapper was needed. The final netlist has 16 dlclkp and no latch; it gave the same WL, BLD, ADDR, HIT and
FORCED as the RTL over 20,000 random cycles in Icarus with the kit's cell models, and the timer checks
each gate's enable against the rising edge of CLK (slack 14 ns for setup, 0.6 ns for hold at the fast
corner).
