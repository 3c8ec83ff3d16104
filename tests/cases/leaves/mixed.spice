* decoder stand-in whose middle level holds a device beside a cell
.subckt agate_decoder_6to64 a y VPWR VGND
*.PININFO a:I y:O VPWR:B VGND:B
x1 a y VPWR VGND buffer
.ends
.subckt buffer in out VPWR VGND
xfirst in out VGND VGND VPWR VPWR agate_inv_1
XM9 out in VGND VGND sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
.subckt agate_inv_1 A Y VGND VNB VPB VPWR
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.79 nf=1
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1
.ends
