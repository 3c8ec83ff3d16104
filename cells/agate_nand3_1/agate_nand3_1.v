// ------------------------------------------------------------------
// agate_nand3_1.v    three-input NAND, drive 1
// ------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module agate_nand3_1 (
    input  wire A,
    input  wire B,
    input  wire C,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);

    assign Y = ~(A & B & C);

endmodule

`default_nettype wire
