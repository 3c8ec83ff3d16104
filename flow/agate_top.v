// ------------------------------------------------------------------
// agate_top.v    decoder macro behind input inverters
// ------------------------------------------------------------------

`default_nettype none

// Each input passes one agate_inv_4 on its way to the macro, so the ports
// carry the complements of the macro's inputs: addr_n is the inverted row
// address and en is active high.
module agate_top (
    input  wire [5:0]  addr_n,
    input  wire        en,
    output wire [63:0] wl_n
);

    wire [5:0] addr;
    wire       en_n;

    // Input drivers
    agate_inv_4 addr_driver_0 (.A(addr_n[0]), .Y(addr[0]));
    agate_inv_4 addr_driver_1 (.A(addr_n[1]), .Y(addr[1]));
    agate_inv_4 addr_driver_2 (.A(addr_n[2]), .Y(addr[2]));
    agate_inv_4 addr_driver_3 (.A(addr_n[3]), .Y(addr[3]));
    agate_inv_4 addr_driver_4 (.A(addr_n[4]), .Y(addr[4]));
    agate_inv_4 addr_driver_5 (.A(addr_n[5]), .Y(addr[5]));
    agate_inv_4 enable_driver (.A(en),        .Y(en_n));

    // Decoder
    agate_decoder_6to64 decoder (
        .addr (addr),
        .en_n (en_n),
        .wl_n (wl_n)
    );

endmodule

`default_nettype wire
