* hand-written stand-in of the flat extraction of small.spice, the larger load on xbuf[1]_mid, listed first
.subckt agate_decoder_6to64 a y[1] y[0] VPWR VGND
Cw0 m VGND 1e-15
Cw1 xbuf[1]_mid VGND 4e-15
Cw2 xbuf[0]_mid VGND 1e-15
Cw3 y[1] VGND 1e-15
Cw4 y[0] VGND 1e-15
.ends agate_decoder_6to64
