// The CAM controller writes at most one word per cycle and reports the lowest matching row.
// Write data, the match encoder and the macro's flags-latched status are registered at the rising
// edge of CLK, and there is no reset because every register loads from the pins at each rising edge.
// A search whose flags were not latched by that edge was forced by the detector, so its ADDR and HIT
// are marked invalid by FORCED. Each word line is a clock gate whose enable latch is transparent
// while CLK is low, so a word line rises only after the enable of its own cycle is held.

`timescale 1ns / 1ps

module cam_ctrl (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic [15:0] MATCH,
    input  logic        DONE,
    output logic [15:0] WL,
    output logic [15:0] BLD,
    output logic        FORCED,
    output logic [3:0]  ADDR,
    output logic        HIT
);

    // write enable decode of the pins
    logic [15:0] enable;
    logic [15:0] enable_held;

    always_comb begin
        for (int row = 0; row < 16; row++)
            enable[row] = WE && (WADDR == row);
    end

    // word-line clock gates (dlclkp once synthesised)
    always_latch begin
        if (!CLK)
            enable_held = enable;
    end

    assign WL = {16{CLK}} & enable_held;

    // bit-line data
    always_ff @(posedge CLK)
        BLD <= WDATA;

    // search forced at the rising edge: ADDR and HIT of this edge are invalid
    always_ff @(posedge CLK)
        FORCED <= !DONE;

    // lowest matching row
    logic [3:0] first;

    always_comb begin
        first = 4'd0;
        for (int row = 15; row >= 0; row--)
            if (MATCH[row])
                first = 4'(row);
    end

    always_ff @(posedge CLK) begin
        ADDR <= first;
        HIT  <= |MATCH;
    end

endmodule
