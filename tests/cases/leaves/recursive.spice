* decoder stand-in whose middle level instantiates itself
.subckt agate_decoder_6to64 a y VPWR VGND
*.PININFO a:I y:O VPWR:B VGND:B
x1 a y VPWR VGND buffer
.ends
.subckt buffer in out VPWR VGND
x1 in out VPWR VGND buffer
.ends
