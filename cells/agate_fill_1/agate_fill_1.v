// ------------------------------------------------------------------
// agate_fill_1.v    filler, 1 site wide, no logic
// ------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module agate_fill_1 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VNB,
    input  wire VPB,
    input  wire VPWR
`endif
);

endmodule

`default_nettype wire
