// ------------------------------------------------------------------
// agate_inv_1.v    inverter, drive 1
// ------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module agate_inv_1 (
    input  wire A,
    output wire Y
`ifdef USE_POWER_PINS
    ,
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);

    assign Y = ~A;

endmodule

`default_nettype wire
