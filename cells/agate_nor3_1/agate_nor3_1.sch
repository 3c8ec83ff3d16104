v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_nor3_1.sch    three-input NOR, drive 1, one pull-up stack
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 160 -380 220 -380 {lab=VPWR}
N 220 -380 220 -350 {lab=VPWR}
N 220 -290 220 -270 {lab=p1}
N 220 -270 220 -250 {lab=p1}
N 220 -270 250 -270 {lab=p1}
N 220 -190 220 -170 {lab=p2}
N 220 -170 220 -150 {lab=p2}
N 220 -170 250 -170 {lab=p2}
N 220 -90 220 -40 {lab=Y}
N 180 -320 150 -320 {lab=A}
N 180 -220 150 -220 {lab=B}
N 180 -120 150 -120 {lab=C}
N 220 -320 280 -320 {lab=VPB}
N 220 -220 280 -220 {lab=VPB}
N 220 -120 280 -120 {lab=VPB}
N 220 -40 460 -40 {lab=Y}
N 460 -40 700 -40 {lab=Y}
N 700 -40 780 -40 {lab=Y}
N 160 120 220 120 {lab=VGND}
N 220 120 460 120 {lab=VGND}
N 460 120 700 120 {lab=VGND}
N 220 -40 220 30 {lab=Y}
N 220 90 220 120 {lab=VGND}
N 220 60 280 60 {lab=VNB}
N 460 -40 460 30 {lab=Y}
N 460 90 460 120 {lab=VGND}
N 460 60 520 60 {lab=VNB}
N 700 -40 700 30 {lab=Y}
N 700 90 700 120 {lab=VGND}
N 700 60 760 60 {lab=VNB}
N 180 60 150 60 {lab=A}
N 420 60 390 60 {lab=B}
N 660 60 630 60 {lab=C}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=M4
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -120 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 60 0 0 {name=M3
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
C {lab_pin.sym} 160 -380 0 0 {name=l1 lab=VPWR}
C {lab_pin.sym} 780 -40 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 160 120 0 0 {name=l3 lab=VGND}
C {lab_pin.sym} 250 -270 0 1 {name=l4 lab=p1}
C {lab_pin.sym} 250 -170 0 1 {name=l5 lab=p2}
C {lab_pin.sym} 150 -320 0 0 {name=l8 lab=A}
C {lab_pin.sym} 150 -220 0 0 {name=l9 lab=B}
C {lab_pin.sym} 150 -120 0 0 {name=l10 lab=C}
C {lab_pin.sym} 280 -320 0 1 {name=l14 lab=VPB}
C {lab_pin.sym} 280 -220 0 1 {name=l15 lab=VPB}
C {lab_pin.sym} 280 -120 0 1 {name=l16 lab=VPB}
C {lab_pin.sym} 150 60 0 0 {name=l20 lab=A}
C {lab_pin.sym} 390 60 0 0 {name=l21 lab=B}
C {lab_pin.sym} 630 60 0 0 {name=l22 lab=C}
C {lab_pin.sym} 280 60 0 1 {name=l23 lab=VNB}
C {lab_pin.sym} 520 60 0 1 {name=l24 lab=VNB}
C {lab_pin.sym} 760 60 0 1 {name=l25 lab=VNB}
C {ipin.sym} 80 -680 0 0 {name=p1 lab=A sim_pinnumber=1}
C {ipin.sym} 80 -650 0 0 {name=p2 lab=B sim_pinnumber=2}
C {ipin.sym} 80 -620 0 0 {name=p3 lab=C sim_pinnumber=3}
C {opin.sym} 80 -590 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {iopin.sym} 80 -560 0 1 {name=p5 lab=VGND sim_pinnumber=5}
C {iopin.sym} 80 -530 0 1 {name=p6 lab=VNB sim_pinnumber=6}
C {iopin.sym} 80 -500 0 1 {name=p7 lab=VPB sim_pinnumber=7}
C {iopin.sym} 80 -470 0 1 {name=p8 lab=VPWR sim_pinnumber=8}
