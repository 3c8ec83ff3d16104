v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_fill_4.sch    filler, 4 sites wide
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 80 -400 0 1 {name=p1 lab=VGND sim_pinnumber=1}
C {iopin.sym} 80 -370 0 1 {name=p2 lab=VNB sim_pinnumber=2}
C {iopin.sym} 80 -340 0 1 {name=p3 lab=VPB sim_pinnumber=3}
C {iopin.sym} 80 -310 0 1 {name=p4 lab=VPWR sim_pinnumber=4}
