v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_aoi21_1.sch    2-1 AND-OR-invert, drive 1
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
N 160 -380 220 -380 {lab=VPWR}
N 220 -380 460 -380 {lab=VPWR}
N 220 -380 220 -350 {lab=VPWR}
N 460 -380 460 -350 {lab=VPWR}
N 180 -320 150 -320 {lab=A1}
N 220 -320 280 -320 {lab=VPB}
N 420 -320 390 -320 {lab=A2}
N 460 -320 520 -320 {lab=VPB}
N 220 -290 220 -260 {lab=p1}
N 460 -290 460 -260 {lab=p1}
N 220 -260 460 -260 {lab=p1}
N 460 -260 490 -260 {lab=p1}
N 220 -260 220 -230 {lab=p1}
N 180 -200 150 -200 {lab=B1}
N 220 -200 280 -200 {lab=VPB}
N 220 -170 220 -140 {lab=Y}
N 220 -140 460 -140 {lab=Y}
N 460 -140 700 -140 {lab=Y}
N 700 -140 780 -140 {lab=Y}
N 460 -140 460 -70 {lab=Y}
N 700 -140 700 -70 {lab=Y}
N 420 -40 390 -40 {lab=B1}
N 460 -40 520 -40 {lab=VNB}
N 660 -40 630 -40 {lab=A1}
N 700 -40 760 -40 {lab=VNB}
N 700 -10 700 10 {lab=n1}
N 700 10 700 30 {lab=n1}
N 700 10 730 10 {lab=n1}
N 660 60 630 60 {lab=A2}
N 700 60 760 60 {lab=VNB}
N 460 -10 460 220 {lab=VGND}
N 700 90 700 220 {lab=VGND}
N 460 220 700 220 {lab=VGND}
N 700 220 780 220 {lab=VGND}
C {sky130_fd_pr/pfet_01v8.sym} 200 -320 0 0 {name=M4
L=0.16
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -320 0 0 {name=M5
L=0.16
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -200 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 -40 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 680 60 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 -40 0 0 {name=M3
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
C {lab_pin.sym} 160 -380 0 0 {name=l1 lab=VPWR}
C {lab_pin.sym} 780 -140 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 780 220 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 150 -320 0 0 {name=l4 lab=A1}
C {lab_pin.sym} 390 -320 0 0 {name=l5 lab=A2}
C {lab_pin.sym} 150 -200 0 0 {name=l6 lab=B1}
C {lab_pin.sym} 280 -320 0 1 {name=l7 lab=VPB}
C {lab_pin.sym} 520 -320 0 1 {name=l8 lab=VPB}
C {lab_pin.sym} 280 -200 0 1 {name=l9 lab=VPB}
C {lab_pin.sym} 490 -260 0 1 {name=l10 lab=p1}
C {lab_pin.sym} 630 -40 0 0 {name=l11 lab=A1}
C {lab_pin.sym} 630 60 0 0 {name=l12 lab=A2}
C {lab_pin.sym} 390 -40 0 0 {name=l13 lab=B1}
C {lab_pin.sym} 760 -40 0 1 {name=l14 lab=VNB}
C {lab_pin.sym} 760 60 0 1 {name=l15 lab=VNB}
C {lab_pin.sym} 520 -40 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 730 10 0 1 {name=l17 lab=n1}
C {ipin.sym} 80 -680 0 0 {name=p1 lab=A1 sim_pinnumber=1}
C {ipin.sym} 80 -650 0 0 {name=p2 lab=A2 sim_pinnumber=2}
C {ipin.sym} 80 -620 0 0 {name=p3 lab=B1 sim_pinnumber=3}
C {opin.sym} 80 -590 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {iopin.sym} 80 -560 0 1 {name=p5 lab=VGND sim_pinnumber=5}
C {iopin.sym} 80 -530 0 1 {name=p6 lab=VNB sim_pinnumber=6}
C {iopin.sym} 80 -500 0 1 {name=p7 lab=VPB sim_pinnumber=7}
C {iopin.sym} 80 -470 0 1 {name=p8 lab=VPWR sim_pinnumber=8}
