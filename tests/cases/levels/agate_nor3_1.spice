* agate_nor3_1, schematic-level netlist for the levels tests
.subckt agate_nor3_1 A B C Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X1 Y B VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X2 Y C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15
X3 p1 A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
X4 p2 B p1 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
X5 Y C p2 VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.15
.ends agate_nor3_1
