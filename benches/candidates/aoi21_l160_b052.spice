* aoi21_l160_b052.spice    schematic-level agate_aoi21_1 candidate, A1 and A2 pull-ups at L 0.16, all three pull-downs 0.52 um
.subckt agate_aoi21_1 A1 A2 B1 Y VGND VNB VPB VPWR
XP1 p1 A1 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.16 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XP2 p1 A2 VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.16 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XP3 Y B1 p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15 ad=0.2291 as=0.2291 pd=2.16 ps=2.16
XN1 Y A1 n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XN2 n1 A2 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
XN3 Y B1 VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15 ad=0.1508 as=0.1508 pd=1.62 ps=1.62
.ends
