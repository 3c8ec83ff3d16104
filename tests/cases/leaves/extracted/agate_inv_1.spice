* agate_inv_1 stand-in in the form that signoff extract writes
.subckt agate_inv_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.2 pd=2.1 as=0.2 ps=2.1 w=0.79 l=0.15
Cw0 A VGND 2.0e-17
Cw1 Y VPWR 3.0e-17
.ends agate_inv_1
