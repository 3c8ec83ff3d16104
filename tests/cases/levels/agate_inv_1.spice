* agate_inv_1, schematic-level netlist for the levels tests
.subckt agate_inv_1 A Y VGND VNB VPB VPWR
X0 Y A VGND VNB sky130_fd_pr__nfet_01v8_lvt ad=0.1197 pd=1.41 as=0.1197 ps=1.41 w=0.42 l=0.15
X1 Y A VPWR VPB sky130_fd_pr__pfet_01v8 ad=0.22515 pd=2.15 as=0.22515 ps=2.15 w=0.79 l=0.15
Cw0 A VGND 3.94e-17
Cw1 A VNB 1.8341e-16
.ends agate_inv_1
