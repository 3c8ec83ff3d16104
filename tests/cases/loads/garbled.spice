* hand-written stand-in of the flat extraction of small.spice with a capacitor line cut short
.subckt agate_decoder_6to64 a y[1] y[0] VPWR VGND
X0 m a VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 m a VPWR VPWR sky130_fd_pr__pfet_01v8 ad=0.1106 pd=1.07 as=0.22515 ps=2.15 w=0.79 l=0.15
X2 xbuf[1]_mid m VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X3 xbuf[0]_mid m VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X4 y[1] xbuf[1]_mid VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
X5 y[0] xbuf[0]_mid VGND VGND sky130_fd_pr__nfet_01v8_lvt ad=0.0588 pd=0.7 as=0.1197 ps=1.41 w=0.42 l=0.15
Cw0 m VGND 1.234e-15
Cw1 a m 5.67e-17
Cw2 VPWR m
Cw3 a VGND 3e-15
Cw4 xbuf[1]_mid VGND 2e-15
Cw5 xbuf[0]_mid VGND 2e-15
Cw6 xbuf[1]_mid y[1] 5e-16
Cw7 y[1] VGND 1e-15
Cw8 y[0] VGND 1e-15
.ends agate_decoder_6to64
