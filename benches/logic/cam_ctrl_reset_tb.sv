// Start-up of the controller and the macro model from an all-unknown state.

`timescale 1ns / 1ps

module cam_ctrl_reset_tb;

    localparam real HOLD_NS = 20.0;
    localparam int EDGES = 2;

    // pins, held at known levels from power-up
    logic        CLK = 1'b0;
    logic        WE = 1'b0;
    logic [3:0]  WADDR = 4'd9;
    logic [15:0] WDATA = 16'hC35A;
    logic [15:0] KEY = 16'h0F0F;
    real         VREF = 0.2;
    real         IBIAS = 10e-6;

    logic [15:0] WL;
    logic [15:0] BLD;
    logic [15:0] MATCH;
    logic        DONE;
    logic        FORCED;
    logic [3:0]  ADDR;
    logic        HIT;

    cam_system system (.*);

    function automatic int unknown_bits(input logic [37:0] outputs);
        unknown_bits = 0;
        for (int bit_index = 0; bit_index < 38; bit_index++)
            if (outputs[bit_index] === 1'bx || outputs[bit_index] === 1'bz)
                unknown_bits++;
    endfunction

    function automatic int unknown_outputs();
        return unknown_bits({WL, BLD, FORCED, ADDR, HIT});
    endfunction

    initial begin
        // The model gives its phase state a value where it is declared. It is set back to unknown
        // here, before any edge, because no state of the macro is known at power-up.
        system.macro.charging = 1'bx;
        system.macro.sensed = 1'bx;
        system.macro.reset = 1'bx;

        // every register and latch must start unknown, or the test would prove nothing
        #0.001;
        if (system.macro.charging !== 1'bx || system.macro.sensed !== 1'bx || system.macro.reset !== 1'bx || DONE !== 1'bx ||
            FORCED !== 1'bx || HIT !== 1'bx || ADDR !== 4'bx || BLD !== 16'bx || MATCH !== 16'bx ||
            system.macro.sl !== 16'bx)
            $fatal(1, "a register or latch starts known");
        for (int row = 0; row < 16; row++)
            if (system.macro.word[row] !== 16'bx)
                $fatal(1, "word %0d of the model starts known", row);
        #(HOLD_NS - 0.001);

        $display("after %0.0f ns with CLK and WE low: %0d of 38 outputs unknown", HOLD_NS, unknown_outputs());

        // the first low phase searches, the second rising edge registers its status
        for (int edge_count = 1; edge_count <= EDGES; edge_count++) begin
            CLK = 1'b1;
            #1.0;
            $display("1 ns after rising edge %0d: %0d of 38 outputs unknown", edge_count, unknown_outputs());
            if (edge_count < EDGES) begin
                #9.0;
                CLK = 1'b0;
                #10.0;
            end
        end

        $display("WL %b BLD %b FORCED %b ADDR %b HIT %b", WL, BLD, FORCED, ADDR, HIT);
        $display("unknown_outputs = %0d", unknown_outputs());
        $finish;
    end

endmodule
