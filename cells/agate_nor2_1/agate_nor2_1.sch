v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_nor2_1.sch    two-input NOR, drive 1
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 160 -280 220 -280 {lab=VPWR}
N 220 -280 220 -250 {lab=VPWR}
N 220 -190 220 -170 {lab=p1}
N 220 -170 220 -150 {lab=p1}
N 220 -170 250 -170 {lab=p1}
N 220 -90 220 -40 {lab=Y}
N 180 -220 150 -220 {lab=A}
N 180 -120 150 -120 {lab=B}
N 220 -220 280 -220 {lab=VPB}
N 220 -120 280 -120 {lab=VPB}
N 220 -40 460 -40 {lab=Y}
N 460 -40 540 -40 {lab=Y}
N 160 120 220 120 {lab=VGND}
N 220 120 460 120 {lab=VGND}
N 220 -40 220 30 {lab=Y}
N 220 90 220 120 {lab=VGND}
N 220 60 280 60 {lab=VNB}
N 460 -40 460 30 {lab=Y}
N 460 90 460 120 {lab=VGND}
N 460 60 520 60 {lab=VNB}
N 180 60 150 60 {lab=A}
N 420 60 390 60 {lab=B}
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M3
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M4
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 60 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 60 0 0 {name=M2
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
C {lab_pin.sym} 160 -280 0 0 {name=l1 lab=VPWR}
C {lab_pin.sym} 540 -40 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 160 120 0 0 {name=l3 lab=VGND}
C {lab_pin.sym} 250 -170 0 1 {name=l4 lab=p1}
C {lab_pin.sym} 150 -220 0 0 {name=l5 lab=A}
C {lab_pin.sym} 150 -120 0 0 {name=l6 lab=B}
C {lab_pin.sym} 280 -220 0 1 {name=l7 lab=VPB}
C {lab_pin.sym} 280 -120 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 150 60 0 0 {name=l9 lab=A}
C {lab_pin.sym} 390 60 0 0 {name=l10 lab=B}
C {lab_pin.sym} 280 60 0 1 {name=l11 lab=VNB}
C {lab_pin.sym} 520 60 0 1 {name=l12 lab=VNB}
C {ipin.sym} 80 -550 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} 80 -520 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} 80 -490 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} 80 -460 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {iopin.sym} 80 -430 0 1 {name=p5 lab=VNB sim_pinnumber=5}
C {iopin.sym} 80 -400 0 1 {name=p6 lab=VPB sim_pinnumber=6}
C {iopin.sym} 80 -370 0 1 {name=p7 lab=VPWR sim_pinnumber=7}
