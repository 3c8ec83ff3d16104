v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_oai21_1.sch    2-1 OR-AND-invert, drive 1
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
N 460 -380 460 -250 {lab=VPWR}
N 220 -290 220 -270 {lab=p1}
N 220 -270 220 -250 {lab=p1}
N 220 -270 250 -270 {lab=p1}
N 220 -190 220 -160 {lab=Y}
N 220 -160 460 -160 {lab=Y}
N 460 -190 460 -160 {lab=Y}
N 460 -160 540 -160 {lab=Y}
N 460 -160 460 -30 {lab=Y}
N 460 30 460 60 {lab=n1}
N 220 60 460 60 {lab=n1}
N 220 60 220 90 {lab=n1}
N 460 60 460 90 {lab=n1}
N 460 60 490 60 {lab=n1}
N 220 150 220 180 {lab=VGND}
N 220 180 460 180 {lab=VGND}
N 460 150 460 180 {lab=VGND}
N 460 180 540 180 {lab=VGND}
N 180 -320 150 -320 {lab=A1}
N 180 -220 150 -220 {lab=A2}
N 420 -220 390 -220 {lab=B1}
N 420 0 390 0 {lab=B1}
N 180 120 150 120 {lab=A1}
N 420 120 390 120 {lab=A2}
N 220 -320 280 -320 {lab=VPB}
N 220 -220 280 -220 {lab=VPB}
N 460 -220 520 -220 {lab=VPB}
N 460 0 520 0 {lab=VNB}
N 220 120 280 120 {lab=VNB}
N 460 120 520 120 {lab=VNB}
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
C {sky130_fd_pr/pfet_01v8.sym} 200 -220 0 0 {name=M5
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
C {sky130_fd_pr/pfet_01v8.sym} 440 -220 0 0 {name=M6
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 200 120 0 0 {name=M1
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 120 0 0 {name=M2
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 440 0 0 0 {name=M3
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
C {lab_pin.sym} 540 -160 0 1 {name=l2 lab=Y}
C {lab_pin.sym} 540 180 0 1 {name=l3 lab=VGND}
C {lab_pin.sym} 250 -270 0 1 {name=l4 lab=p1}
C {lab_pin.sym} 490 60 0 1 {name=l5 lab=n1}
C {lab_pin.sym} 150 -320 0 0 {name=l6 lab=A1}
C {lab_pin.sym} 150 -220 0 0 {name=l7 lab=A2}
C {lab_pin.sym} 390 -220 0 0 {name=l8 lab=B1}
C {lab_pin.sym} 390 0 0 0 {name=l9 lab=B1}
C {lab_pin.sym} 150 120 0 0 {name=l10 lab=A1}
C {lab_pin.sym} 390 120 0 0 {name=l11 lab=A2}
C {lab_pin.sym} 280 -320 0 1 {name=l12 lab=VPB}
C {lab_pin.sym} 280 -220 0 1 {name=l13 lab=VPB}
C {lab_pin.sym} 520 -220 0 1 {name=l14 lab=VPB}
C {lab_pin.sym} 520 0 0 1 {name=l15 lab=VNB}
C {lab_pin.sym} 280 120 0 1 {name=l16 lab=VNB}
C {lab_pin.sym} 520 120 0 1 {name=l17 lab=VNB}
C {ipin.sym} 80 -620 0 0 {name=p1 lab=A1 sim_pinnumber=1}
C {ipin.sym} 80 -590 0 0 {name=p2 lab=A2 sim_pinnumber=2}
C {ipin.sym} 80 -560 0 0 {name=p3 lab=B1 sim_pinnumber=3}
C {opin.sym} 80 -530 0 0 {name=p4 lab=Y sim_pinnumber=4}
C {iopin.sym} 80 -500 0 1 {name=p5 lab=VGND sim_pinnumber=5}
C {iopin.sym} 80 -470 0 1 {name=p6 lab=VNB sim_pinnumber=6}
C {iopin.sym} 80 -440 0 1 {name=p7 lab=VPB sim_pinnumber=7}
C {iopin.sym} 80 -410 0 1 {name=p8 lab=VPWR sim_pinnumber=8}
