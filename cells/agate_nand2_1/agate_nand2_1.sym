v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_nand2_1.sym    two-input NAND symbol, drive 1
* ------------------------------------------------------------------
}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -80 -80 80 -80 {}
L 4 80 -80 80 80 {}
L 4 80 80 -80 80 {}
L 4 -80 80 -80 -80 {}
L 4 -100 -20 -80 -20 {}
L 4 -100 20 -80 20 {}
L 4 80 0 100 0 {}
L 4 -20 80 -20 100 {}
L 4 20 80 20 100 {}
L 4 -20 -100 -20 -80 {}
L 4 20 -100 20 -80 {}
B 5 -102.5 -22.5 -97.5 -17.5 {name=A dir=in}
B 5 -102.5 17.5 -97.5 22.5 {name=B dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=Y dir=out}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPB dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VPWR dir=inout}
T {@symname} 0 0 0 0 0.2 0.2 {hcenter=true vcenter=true}
T {@name} 85 -100 0 0 0.2 0.2 {}
T {A} -75 -20 0 0 0.15 0.15 {vcenter=true}
T {B} -75 20 0 0 0.15 0.15 {vcenter=true}
T {Y} 75 0 0 1 0.15 0.15 {vcenter=true}
T {VGND} -20 62 0 0 0.15 0.15 {hcenter=true}
T {VNB} 20 62 0 0 0.15 0.15 {hcenter=true}
T {VPB} -20 -75 0 0 0.15 0.15 {hcenter=true}
T {VPWR} 20 -75 0 0 0.15 0.15 {hcenter=true}
