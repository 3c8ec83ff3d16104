v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_inv_1.sch    inverter, drive 1
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 200 0 240 0 {lab=A}
N 240 -100 240 0 {lab=A}
N 240 0 240 100 {lab=A}
N 240 -100 280 -100 {lab=A}
N 240 100 280 100 {lab=A}
N 320 -70 320 0 {lab=Y}
N 320 0 320 70 {lab=Y}
N 320 0 400 0 {lab=Y}
N 320 -160 320 -130 {lab=VPWR}
N 320 -160 400 -160 {lab=VPWR}
N 320 130 320 160 {lab=VGND}
N 320 160 400 160 {lab=VGND}
N 320 -100 400 -100 {lab=VPB}
N 320 100 400 100 {lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 300 -100 0 0 {name=M2
L=0.15
W=0.79
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=M1
L=0.15
W=0.42
nf=1
mult=1
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 200 0 0 0 {name=l1 lab=A}
C {lab_pin.sym} 400 0 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 400 -160 0 1 {name=l3 lab=VPWR}
C {lab_pin.sym} 400 -100 0 1 {name=l4 lab=VPB}
C {lab_pin.sym} 400 100 0 1 {name=l5 lab=VNB}
C {lab_pin.sym} 400 160 0 1 {name=l6 lab=VGND}
C {ipin.sym} 80 -400 0 0 {name=p1 lab=A sim_pinnumber=1}
C {opin.sym} 80 -370 0 0 {name=p2 lab=Y sim_pinnumber=2}
C {iopin.sym} 80 -340 0 1 {name=p3 lab=VGND sim_pinnumber=3}
C {iopin.sym} 80 -310 0 1 {name=p4 lab=VNB sim_pinnumber=4}
C {iopin.sym} 80 -280 0 1 {name=p5 lab=VPB sim_pinnumber=5}
C {iopin.sym} 80 -250 0 1 {name=p6 lab=VPWR sim_pinnumber=6}
