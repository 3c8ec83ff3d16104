* hand-written stand-in of the flat extraction of small.spice, xbuf[0]_mid 0.1 fF under its typical.lib limit
.subckt agate_decoder_6to64 a y[1] y[0] VPWR VGND
Cw0 m VGND 1e-15
Cw1 xbuf[1]_mid VGND 1e-15
Cw2 xbuf[0]_mid VGND 4.9e-15
Cw3 y[1] VGND 1e-15
Cw4 y[0] VGND 1e-15
.ends agate_decoder_6to64
