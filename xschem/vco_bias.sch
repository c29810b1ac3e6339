v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -400 0 0 {name=p1 lab=vdd}
C {iopin.sym} -200 -380 0 0 {name=p2 lab=vss}
C {ipin.sym} -200 -360 0 0 {name=p3 lab=iref}
C {ipin.sym} -200 -340 0 0 {name=p4 lab=en}
C {ipin.sym} -200 -320 0 0 {name=p5 lab=range}
C {opin.sym} -200 -300 0 0 {name=p6 lab=gate_lp}
C {opin.sym} -200 -280 0 0 {name=p7 lab=gate_ln}
C {ipin.sym} -200 -260 0 0 {name=p8 lab=source}
C {iopin.sym} -200 -240 0 0 {name=p9 lab=repd}
C {opin.sym} -200 -220 0 0 {name=p10 lab=nbias}
C {opin.sym} -200 -200 0 0 {name=p11 lab=plate}
C {opin.sym} -200 -180 0 0 {name=p12 lab=gate_rep}
C {opin.sym} -200 -160 0 0 {name=p13 lab=varbias}
C {opin.sym} -200 -140 0 0 {name=p14 lab=settle}
T {reference and mirrors} -60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=nbias}
T {about 1 kohm, joins the diode drain to its gate, no dc current} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l3 lab=iref}
C {lab_pin.sym} -20 140 0 0 {name=l4 lab=nbias}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l6 lab=vss}
T {50 uA reference diode, long and wide to match the replica sink} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 280 0 0 {name=M2b l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 250 0 0 {name=l7b lab=sink_d}
C {lab_pin.sym} -420 280 0 0 {name=l8b lab=nbias}
C {lab_pin.sym} -380 310 0 0 {name=l9b lab=vss}
C {lab_pin.sym} -380 280 0 0 {name=l10b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 0 {name=M2c l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 350 0 0 {name=l7c lab=sink_d}
C {lab_pin.sym} -420 380 0 0 {name=l8c lab=nbias}
C {lab_pin.sym} -380 410 0 0 {name=l9c lab=vss}
C {lab_pin.sym} -380 380 0 0 {name=l10c lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=M2d l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l7d lab=sink_d}
C {lab_pin.sym} -420 480 0 0 {name=l8d lab=nbias}
C {lab_pin.sym} -380 510 0 0 {name=l9d lab=vss}
C {lab_pin.sym} -380 480 0 0 {name=l10d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M2 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=sink_d}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=nbias}
C {lab_pin.sym} 20 310 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l10 lab=vss}
T {replica sink, M2 to M2d, four copies of the diode, 200 uA for a full tail unit} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M3 l=0.5u w=48u ng=8 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l11 lab=repd}
C {lab_pin.sym} -20 420 0 0 {name=l12 lab=casc_bias}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=sink_d}
C {lab_pin.sym} 20 420 0 0 {name=l14 lab=vss}
T {cascode holds the sink drain near nbias, ng=4 halves the drain load on repd} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M4 l=4u w=9.6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=su2}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 20 590 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l18 lab=vss}
T {0.6 of the diode at its length, 30 uA} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M5 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=su1}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 730 0 0 {name=l21 lab=su2}
C {lab_pin.sym} 20 700 0 0 {name=l22 lab=vss}
T {off with en low} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M6 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l23 lab=gate_lp}
C {lab_pin.sym} -20 840 0 0 {name=l24 lab=starve}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=su1}
C {lab_pin.sym} 20 840 0 0 {name=l26 lab=vss}
T {off once repd passes about 0.2 V} 60 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 980 0 0 {name=M7 l=12u w=0.15u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l27 lab=starve}
C {lab_pin.sym} -20 980 0 0 {name=l28 lab=vss}
C {lab_pin.sym} 20 950 0 0 {name=l29 lab=vdd}
C {lab_pin.sym} 20 980 0 0 {name=l30 lab=vdd}
T {weak pull-up, gate on vss to keep it off repd} 60 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1120 0 0 {name=M8 l=1u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1090 0 0 {name=l31 lab=starve}
C {lab_pin.sym} -20 1120 0 0 {name=l32 lab=repd}
C {lab_pin.sym} 20 1150 0 0 {name=l33 lab=vss}
C {lab_pin.sym} 20 1120 0 0 {name=l34 lab=vss}
T {long nMOS has a low threshold, trip point near 0.2 V} 60 1110 0 0 0.2 0.2 {}
T {ota and cascode bias} -60 1190 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M9 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=obias_p}
C {lab_pin.sym} -20 1260 0 0 {name=l36 lab=nbias}
C {lab_pin.sym} 20 1290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l38 lab=vss}
T {quarter of the diode at its length, 12.5 uA} 60 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 0 0 0 {name=M10 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 30 0 0 {name=l39 lab=obias_p}
C {lab_pin.sym} 580 0 0 0 {name=l40 lab=obias_p}
C {lab_pin.sym} 620 -30 0 0 {name=l41 lab=vdd}
C {lab_pin.sym} 620 0 0 0 {name=l42 lab=vdd}
T {pMOS diode, wide for headroom at 1.08 V} 660 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 140 0 0 {name=M11 l=3u w=5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 170 0 0 {name=l43 lab=obias_n}
C {lab_pin.sym} 580 140 0 0 {name=l44 lab=obias_p}
C {lab_pin.sym} 620 110 0 0 {name=l45 lab=vdd}
C {lab_pin.sym} 620 140 0 0 {name=l46 lab=vdd}
T {about 3 uA into the tail diode, sets the loop bandwidth} 660 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 280 0 0 {name=M12 l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 250 0 0 {name=l47 lab=obias_n}
C {lab_pin.sym} 580 280 0 0 {name=l48 lab=obias_n}
C {lab_pin.sym} 620 310 0 0 {name=l49 lab=vss}
C {lab_pin.sym} 620 280 0 0 {name=l50 lab=vss}
T {weak-inversion diode, copy of M17} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l51 lab=obias_n}
C {lab_pin.sym} 580 420 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 620 450 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l54 lab=vss}
T {holds the ota tail off with en low} 660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M14 l=1u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l55 lab=casc_bias}
C {lab_pin.sym} 580 560 0 0 {name=l56 lab=obias_p}
C {lab_pin.sym} 620 530 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 560 0 0 {name=l58 lab=vdd}
T {12.5 uA into the cascode bias} 660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M15 l=0.5u w=6u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l59 lab=casc_bias}
C {lab_pin.sym} 580 700 0 0 {name=l60 lab=casc_bias}
C {lab_pin.sym} 620 730 0 0 {name=l61 lab=casc_ref}
C {lab_pin.sym} 620 700 0 0 {name=l62 lab=vss}
T {an eighth of M3, at an eighth of its current} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 840 0 0 {name=M16 l=4u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 810 0 0 {name=l63 lab=casc_ref}
C {lab_pin.sym} 580 840 0 0 {name=l64 lab=casc_ref}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=vss}
C {lab_pin.sym} 620 840 0 0 {name=l66 lab=vss}
T {quarter of the diode at its length, sits near nbias} 660 830 0 0 0.2 0.2 {}
T {ota} 540 910 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 980 0 0 {name=M17 l=2u w=40u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 950 0 0 {name=l67 lab=ota_tail}
C {lab_pin.sym} 580 980 0 0 {name=l68 lab=obias_n}
C {lab_pin.sym} 620 1010 0 0 {name=l69 lab=vss}
C {lab_pin.sym} 620 980 0 0 {name=l70 lab=vss}
T {3 uA in weak inversion, wide for a low saturation voltage} 660 970 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1120 0 0 {name=M18 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1090 0 0 {name=l71 lab=ota_mirror}
C {lab_pin.sym} 580 1120 0 0 {name=l72 lab=repd}
C {lab_pin.sym} 620 1150 0 0 {name=l73 lab=ota_tail}
C {lab_pin.sym} 620 1120 0 0 {name=l74 lab=vss}
T {non-inverting input, weak inversion} 660 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1260 0 0 {name=M19 l=1u w=8u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 1230 0 0 {name=l75 lab=gate_lp}
C {lab_pin.sym} 580 1260 0 0 {name=l76 lab=source_filt}
C {lab_pin.sym} 620 1290 0 0 {name=l77 lab=ota_tail}
C {lab_pin.sym} 620 1260 0 0 {name=l78 lab=vss}
T {inverting input, matched to M18} 660 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 0 0 0 {name=M20 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 30 0 0 {name=l79 lab=ota_mirror}
C {lab_pin.sym} 1180 0 0 0 {name=l80 lab=ota_mirror}
C {lab_pin.sym} 1220 -30 0 0 {name=l81 lab=vdd}
C {lab_pin.sym} 1220 0 0 0 {name=l82 lab=vdd}
T {mirror load, small gates keep the doublet high} 1260 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1200 140 0 0 {name=M21 l=2u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1220 170 0 0 {name=l83 lab=gate_lp}
C {lab_pin.sym} 1180 140 0 0 {name=l84 lab=ota_mirror}
C {lab_pin.sym} 1220 110 0 0 {name=l85 lab=vdd}
C {lab_pin.sym} 1220 140 0 0 {name=l86 lab=vdd}
T {matched to M20} 1260 130 0 0 0.2 0.2 {}
T {source filter} 1140 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 1200 280 0 0 {name=R2 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 250 0 0 {name=l87 lab=source}
C {lab_pin.sym} 1200 310 0 0 {name=l88 lab=source_filt}
T {50 kohm with C1 filters the 4.9 GHz ripple} 1260 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 420 0 0 {name=C1 model=cap_cmim w=16.3u l=16.3u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 390 0 0 {name=l89 lab=source_filt}
C {lab_pin.sym} 1200 450 0 0 {name=l90 lab=vss}
T {0.4 pF} 1260 410 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 1200 560 0 0 {name=R3 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 1200 530 0 0 {name=l91 lab=repd}
C {lab_pin.sym} 1200 590 0 0 {name=l92 lab=source_filt}
T {50 kohm, idle in lock, lowers the repd impedance to push its pole above the loop bandwidth} 1260 550 0 0 0.2 0.2 {}
T {tail gate} 1140 630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 1200 700 0 0 {name=C2 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 670 0 0 {name=l93 lab=gate_lp}
C {lab_pin.sym} 1200 730 0 0 {name=l94 lab=vdd}
T {four of 3.26 pF, eight times the six switched gates} 1260 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 840 0 0 {name=C3 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 810 0 0 {name=l95 lab=gate_lp}
C {lab_pin.sym} 1200 870 0 0 {name=l96 lab=vdd}
T {same as C2} 1260 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 980 0 0 {name=C4 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 950 0 0 {name=l97 lab=gate_lp}
C {lab_pin.sym} 1200 1010 0 0 {name=l98 lab=vdd}
T {same as C2} 1260 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1120 0 0 {name=C5 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1090 0 0 {name=l99 lab=gate_lp}
C {lab_pin.sym} 1200 1150 0 0 {name=l100 lab=vdd}
T {same as C2} 1260 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1200 1260 0 0 {name=C6 model=cap_cmim w=32u l=32u m=1 spiceprefix=X}
C {lab_pin.sym} 1200 1230 0 0 {name=l101 lab=gate_mode}
C {lab_pin.sym} 1200 1290 0 0 {name=l102 lab=vdd}
T {1.55 pF, matches the six switched gates} 1260 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 0 0 0 {name=M22 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 -30 0 0 {name=l103 lab=gate_mode}
C {lab_pin.sym} 1780 0 0 0 {name=l104 lab=range_b}
C {lab_pin.sym} 1820 30 0 0 {name=l105 lab=gate_lp}
C {lab_pin.sym} 1820 0 0 0 {name=l106 lab=vss}
T {connect C6 in low-power mode} 1860 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 140 0 0 {name=M23 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 170 0 0 {name=l107 lab=gate_mode}
C {lab_pin.sym} 1780 140 0 0 {name=l108 lab=range}
C {lab_pin.sym} 1820 110 0 0 {name=l109 lab=gate_lp}
C {lab_pin.sym} 1820 140 0 0 {name=l110 lab=vdd}
T {pMOS half, conducts with the gate near vdd} 1860 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 280 0 0 {name=M24 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 310 0 0 {name=l111 lab=gate_mode}
C {lab_pin.sym} 1780 280 0 0 {name=l112 lab=range_b}
C {lab_pin.sym} 1820 250 0 0 {name=l113 lab=vdd}
C {lab_pin.sym} 1820 280 0 0 {name=l114 lab=vdd}
T {parks C6 at vdd in low-noise mode} 1860 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M25 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l115 lab=gate_ln}
C {lab_pin.sym} 1780 420 0 0 {name=l116 lab=range}
C {lab_pin.sym} 1820 450 0 0 {name=l117 lab=gate_lp}
C {lab_pin.sym} 1820 420 0 0 {name=l118 lab=vss}
T {joins gate_ln in low-noise mode} 1860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 560 0 0 {name=M26 l=0.13u w=8u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 0 {name=l119 lab=gate_ln}
C {lab_pin.sym} 1780 560 0 0 {name=l120 lab=range_b}
C {lab_pin.sym} 1820 530 0 0 {name=l121 lab=gate_lp}
C {lab_pin.sym} 1820 560 0 0 {name=l122 lab=vdd}
T {pMOS half, low resistance against the six gates} 1860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M27 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l123 lab=gate_ln}
C {lab_pin.sym} 1780 700 0 0 {name=l124 lab=range}
C {lab_pin.sym} 1820 670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 700 0 0 {name=l126 lab=vdd}
T {gate_ln off in low-power mode} 1860 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 840 0 0 {name=M28 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 870 0 0 {name=l127 lab=gate_ln}
C {lab_pin.sym} 1780 840 0 0 {name=l128 lab=en}
C {lab_pin.sym} 1820 810 0 0 {name=l129 lab=vdd}
C {lab_pin.sym} 1820 840 0 0 {name=l130 lab=vdd}
T {gate_ln off with en low} 1860 830 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 980 0 0 {name=M29 l=0.13u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1010 0 0 {name=l131 lab=gate_lp}
C {lab_pin.sym} 1780 980 0 0 {name=l132 lab=en}
C {lab_pin.sym} 1820 950 0 0 {name=l133 lab=vdd}
C {lab_pin.sym} 1820 980 0 0 {name=l134 lab=vdd}
T {gate_lp off with en low} 1860 970 0 0 0.2 0.2 {}
T {logic} 1740 1050 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 1120 0 0 {name=M30 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 1150 0 0 {name=l135 lab=range_b}
C {lab_pin.sym} 1780 1120 0 0 {name=l136 lab=range}
C {lab_pin.sym} 1820 1090 0 0 {name=l137 lab=vdd}
C {lab_pin.sym} 1820 1120 0 0 {name=l138 lab=vdd}
T {small inverter, drives switch gates only} 1860 1110 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 1260 0 0 {name=M31 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 1230 0 0 {name=l139 lab=range_b}
C {lab_pin.sym} 1780 1260 0 0 {name=l140 lab=range}
C {lab_pin.sym} 1820 1290 0 0 {name=l141 lab=vss}
C {lab_pin.sym} 1820 1260 0 0 {name=l142 lab=vss}
T {half the pMOS width} 1860 1250 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 0 0 0 {name=M32 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 30 0 0 {name=l143 lab=en_b}
C {lab_pin.sym} 2380 0 0 0 {name=l144 lab=en}
C {lab_pin.sym} 2420 -30 0 0 {name=l145 lab=vdd}
C {lab_pin.sym} 2420 0 0 0 {name=l146 lab=vdd}
T {same inverter for en} 2460 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 140 0 0 {name=M33 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 2420 110 0 0 {name=l147 lab=en_b}
C {lab_pin.sym} 2380 140 0 0 {name=l148 lab=en}
C {lab_pin.sym} 2420 170 0 0 {name=l149 lab=vss}
C {lab_pin.sym} 2420 140 0 0 {name=l150 lab=vss}
T {half the pMOS width} 2460 130 0 0 0.2 0.2 {}
T {plate} 2340 210 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 2400 280 0 0 {name=R4 w=0.5u l=78u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 250 0 0 {name=l151 lab=vdd}
C {lab_pin.sym} 2400 310 0 0 {name=l152 lab=plate}
T {40 kohm each, 15 uA divider, 20 kohm source for the bank bias} 2460 270 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 2400 420 0 0 {name=R5 w=0.5u l=78u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 2400 390 0 0 {name=l153 lab=plate}
C {lab_pin.sym} 2400 450 0 0 {name=l154 lab=vss}
T {matched to R4} 2460 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 2400 560 0 0 {name=C7 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 2400 530 0 0 {name=l155 lab=plate}
C {lab_pin.sym} 2400 590 0 0 {name=l156 lab=vss}
T {1 pF decoupling} 2460 550 0 0 0.2 0.2 {}
T {wire loads} 2340 630 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cpara.sym} 2400 700 0 0 {name=C8 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 670 0 0 {name=l157 lab=gate_lp}
C {lab_pin.sym} 2400 730 0 0 {name=l158 lab=vss}
T {tail array wiring} 2460 690 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 840 0 0 {name=C9 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 2400 810 0 0 {name=l159 lab=gate_ln}
C {lab_pin.sym} 2400 870 0 0 {name=l160 lab=vss}
T {tail array wiring} 2460 830 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 980 0 0 {name=C10 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 2400 950 0 0 {name=l161 lab=repd}
C {lab_pin.sym} 2400 1010 0 0 {name=l162 lab=vss}
T {replica drain wiring} 2460 970 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 2400 1120 0 0 {name=C11 model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 2400 1090 0 0 {name=l163 lab=source_filt}
C {lab_pin.sym} 2400 1150 0 0 {name=l164 lab=vss}
T {filter node wiring} 2460 1110 0 0 0.2 0.2 {}
T {interim: replica gate joined to the tail gate} 3000 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3000 100 0 0 {name=Rjoin w=0.5e-6 l=0.5e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 70 0 0 {name=lj1 lab=gate_rep}
C {lab_pin.sym} 3000 130 0 0 {name=lj2 lab=gate_lp}
T {varactor bias divider: 3 x 82 kOhm rhigh, 2.4 uA from plate} 3200 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3200 100 0 0 {name=Rdiv1 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3200 70 0 0 {name=lj3 lab=plate}
C {lab_pin.sym} 3200 130 0 0 {name=lj4 lab=div1}
C {sg13g2_pr/rhigh.sym} 3280 100 0 0 {name=Rdiv2 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3280 70 0 0 {name=lj5 lab=div1}
C {lab_pin.sym} 3280 130 0 0 {name=lj6 lab=varbias}
C {sg13g2_pr/rhigh.sym} 3360 100 0 0 {name=Rdiv3 w=0.5e-6 l=30e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3360 70 0 0 {name=lj7 lab=varbias}
C {lab_pin.sym} 3360 130 0 0 {name=lj8 lab=vss}
T {interim: window never opens} 3500 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3500 100 0 0 {name=Msettle l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3520 70 0 0 {name=lj9 lab=settle}
C {lab_pin.sym} 3480 100 0 0 {name=lj10 lab=vdd}
C {lab_pin.sym} 3520 130 0 0 {name=lj11 lab=vss}
C {lab_pin.sym} 3520 100 0 0 {name=lj12 lab=vss}
