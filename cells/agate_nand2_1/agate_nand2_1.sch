v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_nand2_1.sch    two-input NAND, drive 1
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 160 -260 220 -260 {lab=VPWR}
N 220 -260 460 -260 {lab=VPWR}
N 220 -140 460 -140 {lab=Y}
N 460 -140 540 -140 {lab=Y}
N 220 -260 220 -230 {lab=VPWR}
N 220 -170 220 -140 {lab=Y}
N 220 -200 280 -200 {lab=VPB}
N 460 -260 460 -230 {lab=VPWR}
N 460 -170 460 -140 {lab=Y}
N 460 -200 520 -200 {lab=VPB}
N 180 -200 150 -200 {lab=A}
N 420 -200 390 -200 {lab=B}
N 460 -140 460 -70 {lab=Y}
N 460 -10 460 10 {lab=n1}
N 460 10 460 30 {lab=n1}
N 460 10 490 10 {lab=n1}
N 460 90 460 120 {lab=VGND}
N 460 120 540 120 {lab=VGND}
N 420 -40 390 -40 {lab=A}
N 460 -40 520 -40 {lab=VNB}
N 420 60 390 60 {lab=B}
N 460 60 520 60 {lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M3
L=0.17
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -200 0 0 {name=M4
L=0.17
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=M1
L=0.15
W=0.52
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
W=0.52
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
C {lab_pin.sym} 160 -260 0 0 {name=l1 lab=VPWR}
C {lab_pin.sym} 540 -140 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 540 120 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 150 -200 0 0 {name=l4 lab=A}
C {lab_pin.sym} 390 -200 0 0 {name=l5 lab=B}
C {lab_pin.sym} 280 -200 0 1 {name=l6 lab=VPB}
C {lab_pin.sym} 520 -200 0 1 {name=l7 lab=VPB}
C {lab_pin.sym} 390 -40 0 0 {name=l8 lab=A}
C {lab_pin.sym} 390 60 0 0 {name=l9 lab=B}
C {lab_pin.sym} 520 -40 0 1 {name=l10 lab=VNB}
C {lab_pin.sym} 520 60 0 1 {name=l11 lab=VNB}
C {lab_pin.sym} 490 10 0 1 {name=l12 lab=n1}
C {ipin.sym} 80 -560 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} 80 -530 0 0 {name=p2 lab=B sim_pinnumber=2}
C {opin.sym} 80 -500 0 0 {name=p3 lab=Y sim_pinnumber=3}
C {iopin.sym} 80 -470 0 1 {name=p4 lab=VGND sim_pinnumber=4}
C {iopin.sym} 80 -440 0 1 {name=p5 lab=VNB sim_pinnumber=5}
C {iopin.sym} 80 -410 0 1 {name=p6 lab=VPB sim_pinnumber=6}
C {iopin.sym} 80 -380 0 1 {name=p7 lab=VPWR sim_pinnumber=7}
