* agate_inv_1 stand-in with Y and A in the other order
.subckt agate_inv_1 Y A VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends agate_inv_1
