// ------------------------------------------------------------------
// agate_fill_4.v    filler, 4 sites wide, no logic
// ------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module agate_fill_4 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);

endmodule

`default_nettype wire
