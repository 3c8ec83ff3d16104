// ------------------------------------------------------------------
// agate_tap_1.v    well and substrate tap, no logic
// ------------------------------------------------------------------

`timescale 1ns/1ps
`default_nettype none

module agate_tap_1 (
`ifdef USE_POWER_PINS
    input  wire VGND,
    input  wire VPWR
`endif
);

endmodule

`default_nettype wire
