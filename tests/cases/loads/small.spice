* hand-written stand-in of the decoder: an inverter feeding two buffers under a middle level
.subckt agate_decoder_6to64 a y[1] y[0] VPWR VGND
*.PININFO a:I y[1:0]:O VPWR:B VGND:B
xin a m VGND VGND VPWR VPWR agate_inv_1
xbuf[1] m y[1] VPWR VGND buffer
xbuf[0] m y[0] VPWR VGND buffer
.ends

.subckt buffer in out VPWR VGND
*.PININFO in:I out:O VPWR:B VGND:B
x1 in mid VGND VGND VPWR VPWR agate_inv_1
x2 mid out VGND VGND VPWR VPWR agate_inv_4
.ends

.subckt agate_inv_1 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.79 nf=1 mult=1 m=1
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=1 m=1
.ends

.subckt agate_inv_4 A Y VGND VNB VPB VPWR
*.PININFO A:I Y:O VGND:B VNB:B VPB:B VPWR:B
XM2 Y A VPWR VPB sky130_fd_pr__pfet_01v8 L=0.15 W=0.79 nf=1 mult=4 m=4
XM1 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 mult=4 m=4
.ends
