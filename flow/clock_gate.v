// The pattern that flow/clock_gates.tcl replaces by the kit's integrated clock gate: a latch that is
// transparent while CLK is low, whose output alone is ANDed with CLK. Yosys's extract pass reads the
// module's name as the cell to put in its place.
module sky130_fd_sc_hd__dlclkp_1 (input CLK, input GATE, output GCLK);
    wire held;
    \$_DLATCH_N_ latch (.E(CLK), .D(GATE), .Q(held));
    \$_AND_ gate (.A(CLK), .B(held), .Y(GCLK));
endmodule
