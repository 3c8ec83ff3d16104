* decoder stand-in with nothing under its middle level
.subckt agate_decoder_6to64 a y VPWR VGND
*.PININFO a:I y:O VPWR:B VGND:B
x1 a y VPWR VGND buffer
.ends
.subckt buffer in out VPWR VGND
.ends
