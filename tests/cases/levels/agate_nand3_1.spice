* agate_nand3_1, schematic-level netlist for the levels tests
.subckt agate_nand3_1 A B C Y VGND VNB VPB VPWR
X0 Y A n1 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X1 n1 B n2 VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X2 n2 C VGND VNB sky130_fd_pr__nfet_01v8_lvt w=0.52 l=0.15
X3 Y A VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.20
X4 Y B VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.20
X5 Y C VPWR VPB sky130_fd_pr__pfet_01v8 w=0.79 l=0.20
.ends agate_nand3_1
