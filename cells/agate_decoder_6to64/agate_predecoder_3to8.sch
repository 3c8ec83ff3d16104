v {xschem version=3.4.7 file_version=1.2
* ------------------------------------------------------------------
* agate_predecoder_3to8.sch    3-to-8 predecoder, active-low outputs
* ------------------------------------------------------------------
}
G {}
K {}
V {}
S {}
E {}
T {Output y_n[i] is low when a equals i} -400 -800 0 0 0.3 0.3 {}
T {An inv_1 and an inv_4 buffer each output for its line} 300 -100 0 0 0.3 0.3 {}
C {ipin.sym} -400 -700 0 0 {name=p1 lab=a[2:0]}
C {opin.sym} 400 -700 0 0 {name=p2 lab=y_n[7:0]}
C {iopin.sym} -400 -650 0 1 {name=p3 lab=VPWR}
C {iopin.sym} -400 -600 0 1 {name=p4 lab=VGND}
C {agate_inv_1/agate_inv_1.sym} 0 -400 0 0 {name=xinv[2:0]}
C {lab_pin.sym} -100 -400 0 0 {name=p5 lab=a[2:0]}
C {lab_pin.sym} 100 -400 2 0 {name=p6 lab=a_n[2:0]}
C {lab_pin.sym} -20 -500 3 0 {name=p7 lab=VPWR}
C {lab_pin.sym} 20 -500 3 1 {name=p8 lab=VPWR}
C {lab_pin.sym} -20 -300 1 1 {name=p9 lab=VGND}
C {lab_pin.sym} 20 -300 1 0 {name=p10 lab=VGND}
C {agate_nand3_1/agate_nand3_1.sym} 0 0 0 0 {name=xnand[7:0]}
C {lab_pin.sym} -100 -40 0 0 {name=p11 lab=a[0],a_n[0],a[0],a_n[0],a[0],a_n[0],a[0],a_n[0]}
C {lab_pin.sym} -100 0 0 0 {name=p12 lab=a[1]*2,a_n[1]*2,a[1]*2,a_n[1]*2}
C {lab_pin.sym} -100 40 0 0 {name=p13 lab=a[2]*4,a_n[2]*4}
C {lab_pin.sym} 100 0 2 0 {name=p14 lab=sel_n[7:0]}
C {lab_pin.sym} -20 -100 3 0 {name=p15 lab=VPWR}
C {lab_pin.sym} 20 -100 3 1 {name=p16 lab=VPWR}
C {lab_pin.sym} -20 100 1 1 {name=p17 lab=VGND}
C {lab_pin.sym} 20 100 1 0 {name=p18 lab=VGND}
C {agate_inv_1/agate_inv_1.sym} 400 0 0 0 {name=xbuf[7:0]}
C {lab_pin.sym} 300 0 0 0 {name=p19 lab=sel_n[7:0]}
C {lab_pin.sym} 500 0 2 0 {name=p20 lab=sel[7:0]}
C {lab_pin.sym} 380 -100 3 0 {name=p21 lab=VPWR}
C {lab_pin.sym} 420 -100 3 1 {name=p22 lab=VPWR}
C {lab_pin.sym} 380 100 1 1 {name=p23 lab=VGND}
C {lab_pin.sym} 420 100 1 0 {name=p24 lab=VGND}
C {agate_inv_4/agate_inv_4.sym} 800 0 0 0 {name=xdrv[7:0]}
C {lab_pin.sym} 700 0 0 0 {name=p25 lab=sel[7:0]}
C {lab_pin.sym} 900 0 2 0 {name=p26 lab=y_n[7:0]}
C {lab_pin.sym} 780 -100 3 0 {name=p27 lab=VPWR}
C {lab_pin.sym} 820 -100 3 1 {name=p28 lab=VPWR}
C {lab_pin.sym} 780 100 1 1 {name=p29 lab=VGND}
C {lab_pin.sym} 820 100 1 0 {name=p30 lab=VGND}
