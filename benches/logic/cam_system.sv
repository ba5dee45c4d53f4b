// The controller and the macro model, wired as in the macro.

`timescale 1ns / 1ps

module cam_system (
    input  logic        CLK,
    input  logic        WE,
    input  logic [3:0]  WADDR,
    input  logic [15:0] WDATA,
    input  logic [15:0] KEY,
    input  real         VREF,
    input  real         IBIAS,
    output logic [15:0] WL,
    output logic [15:0] BLD,
    output logic [15:0] MATCH,
    output logic        DONE,
    output logic        FORCED,
    output logic [3:0]  ADDR,
    output logic        HIT
);

    cam_ctrl controller (
        .CLK(CLK), .WE(WE), .WADDR(WADDR), .WDATA(WDATA), .MATCH(MATCH), .DONE(DONE),
        .WL(WL), .BLD(BLD), .FORCED(FORCED), .ADDR(ADDR), .HIT(HIT)
    );

    cam_macro macro (
        .CLK(CLK), .KEY(KEY), .WL(WL), .BLD(BLD), .VREF(VREF), .IBIAS(IBIAS),
        .MATCH(MATCH), .DONE(DONE)
    );

endmodule
