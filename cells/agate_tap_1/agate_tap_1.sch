v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_tap_1.sch    well and substrate tap
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} 80 -400 0 1 {name=p1 lab=VGND sim_pinnumber=1}
C {iopin.sym} 80 -370 0 1 {name=p2 lab=VPWR sim_pinnumber=2}
