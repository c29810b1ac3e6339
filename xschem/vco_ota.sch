v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -180 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -160 0 0 {name=p3 lab=bias}
C {ipin.sym} -200 -140 0 0 {name=p4 lab=inp}
C {ipin.sym} -200 -120 0 0 {name=p5 lab=inn}
C {opin.sym} -200 -100 0 0 {name=p6 lab=out}
T {tail and input pair} -60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=M1 l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l1 lab=tail}
C {lab_pin.sym} -20 0 0 0 {name=l2 lab=bias}
C {lab_pin.sym} 20 30 0 0 {name=l3 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 lab=vss}
T {3 uA in weak inversion, wide for a low saturation voltage} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M2 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l5 lab=mirror}
C {lab_pin.sym} -20 140 0 0 {name=l6 lab=inp}
C {lab_pin.sym} 20 170 0 0 {name=l7 lab=tail}
C {lab_pin.sym} 20 140 0 0 {name=l8 lab=vss}
T {non-inverting input, weak inversion, wide for a low gate-source voltage at the lowest source node, 2 um against drain-induced gain loss} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M3 l=2u w=64u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l9 lab=out}
C {lab_pin.sym} -20 280 0 0 {name=l10 lab=inn}
C {lab_pin.sym} 20 310 0 0 {name=l11 lab=tail}
C {lab_pin.sym} 20 280 0 0 {name=l12 lab=vss}
T {inverting input, matched to M2} 60 270 0 0 0.2 0.2 {}
T {mirror load} 540 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M4 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l13 lab=mirror}
C {lab_pin.sym} 580 0 0 0 {name=l14 lab=mirror}
C {lab_pin.sym} 620 -30 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l16 lab=vdd}
T {small gates keep the doublet high} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M5 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l17 lab=out}
C {lab_pin.sym} 580 140 0 0 {name=l18 lab=mirror}
C {lab_pin.sym} 620 110 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 620 140 0 0 {name=l20 lab=vdd}
T {matched to M4} 660 130 0 0 0.2 0.2 {}
