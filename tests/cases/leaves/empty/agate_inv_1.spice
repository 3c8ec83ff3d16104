* agate_inv_1 stand-in with its devices missing
.subckt agate_inv_1 A Y VGND VNB VPB VPWR
Cw0 A VGND 2.0e-17
.ends agate_inv_1
