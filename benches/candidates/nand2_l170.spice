* nand2_l170.spice    schematic-level agate_nand2_1 candidate, pull-ups at L 0.17, four sites
.subckt agate_nand2_1 A B Y VGND VNB VPB VPWR
XP1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.17 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XP2 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.17 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XN1 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XN2 n1 B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
.ends
