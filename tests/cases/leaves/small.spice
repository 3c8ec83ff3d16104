* decoder stand-in: two buffers of two inverters under one middle level
.subckt agate_decoder_6to64 a y VPWR VGND
*.PININFO a:I y:O VPWR:B VGND:B
x1 a m VPWR VGND buffer
x2 m y VPWR VGND buffer
.ends
.subckt buffer in out VPWR VGND
*.PININFO in:I out:O VPWR:B VGND:B
xfirst in mid VGND VGND VPWR VPWR agate_inv_1
xsecond mid out VGND VGND VPWR VPWR agate_inv_1
.ends
.subckt agate_inv_1 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.79 nf=1
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
