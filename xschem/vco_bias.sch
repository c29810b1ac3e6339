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
C {opin.sym} -200 -120 0 0 {name=p15 lab=obias_n}
C {opin.sym} -200 -100 0 0 {name=p16 lab=source_filt}
T {reference and mirrors} -60 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/rppd.sym} 0 0 0 0 {name=R1 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -30 0 0 {name=l1 lab=iref}
C {lab_pin.sym} 0 30 0 0 {name=l2 lab=sink_gate}
T {about 1 kohm, joins the reference's drain to its gate, no dc current} 60 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 140 0 0 {name=M1 l=4u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 110 0 0 {name=l3 lab=ref_d}
C {lab_pin.sym} -20 140 0 0 {name=l4 lab=sink_gate}
C {lab_pin.sym} 20 170 0 0 {name=l5 lab=vss}
C {lab_pin.sym} 20 140 0 0 {name=l6 lab=vss}
T {50 uA reference, moderate inversion, its drain held at the sink's by M1c} 60 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 280 0 0 {name=M2b l=4u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 250 0 0 {name=l7b lab=sink_d}
C {lab_pin.sym} -420 280 0 0 {name=l8b lab=sink_gate}
C {lab_pin.sym} -380 310 0 0 {name=l9b lab=vss}
C {lab_pin.sym} -380 280 0 0 {name=l10b lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 380 0 0 {name=M2c l=4u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 350 0 0 {name=l7c lab=sink_d}
C {lab_pin.sym} -420 380 0 0 {name=l8c lab=sink_gate}
C {lab_pin.sym} -380 410 0 0 {name=l9c lab=vss}
C {lab_pin.sym} -380 380 0 0 {name=l10c lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 480 0 0 {name=M2d l=4u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 450 0 0 {name=l7d lab=sink_d}
C {lab_pin.sym} -420 480 0 0 {name=l8d lab=sink_gate}
C {lab_pin.sym} -380 510 0 0 {name=l9d lab=vss}
C {lab_pin.sym} -380 480 0 0 {name=l10d lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 280 0 0 {name=M2 l=4u w=48u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 250 0 0 {name=l7 lab=sink_d}
C {lab_pin.sym} -20 280 0 0 {name=l8 lab=sink_gate}
C {lab_pin.sym} 20 310 0 0 {name=l9 lab=vss}
C {lab_pin.sym} 20 280 0 0 {name=l10 lab=vss}
T {replica sink, M2 to M2d, four copies of M1, 200 uA for a full tail unit} 60 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 420 0 0 {name=M3 l=2u w=200u ng=16 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 390 0 0 {name=l11 lab=repd}
C {lab_pin.sym} -20 420 0 0 {name=l12 lab=casc_bias}
C {lab_pin.sym} 20 450 0 0 {name=l13 lab=sink_d}
C {lab_pin.sym} 20 420 0 0 {name=l14 lab=vss}
T {cascode, weak inversion so that it needs about 0.12 V at 85 C; long against drain-induced drift of sink_d} 60 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 560 0 0 {name=M4 l=4u w=57.6u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 530 0 0 {name=l15 lab=su2}
C {lab_pin.sym} -20 560 0 0 {name=l16 lab=nbias}
C {lab_pin.sym} 20 590 0 0 {name=l17 lab=vss}
C {lab_pin.sym} 20 560 0 0 {name=l18 lab=vss}
T {3.6 of the diode at its length, 180 uA, slews both tail-gate filters and the eleven 60u/1.5u gates at about 2.8 V/us} 60 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 700 0 0 {name=M5 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 670 0 0 {name=l19 lab=su1}
C {lab_pin.sym} -20 700 0 0 {name=l20 lab=en}
C {lab_pin.sym} 20 730 0 0 {name=l21 lab=su2}
C {lab_pin.sym} 20 700 0 0 {name=l22 lab=vss}
T {off with en low, 4u so the 180 uA sink keeps its headroom} 60 690 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 840 0 0 {name=M6 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l23 lab=gate_rep}
C {lab_pin.sym} -20 840 0 0 {name=l24 lab=starve}
C {lab_pin.sym} 20 870 0 0 {name=l25 lab=su1}
C {lab_pin.sym} 20 840 0 0 {name=l26 lab=vss}
T {pulls the replica gate, off once repd passes about 0.2 V, 4u like M5} 60 830 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1260 0 0 {name=M9 l=4u w=12u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 20 1230 0 0 {name=l35 lab=obias_p}
C {lab_pin.sym} -20 1260 0 0 {name=l36 lab=sink_gate}
C {lab_pin.sym} 20 1290 0 0 {name=l37 lab=vss}
C {lab_pin.sym} 20 1260 0 0 {name=l38 lab=vss}
T {quarter of M1, 12.5 uA} 60 1250 0 0 0.2 0.2 {}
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
T {weak-inversion diode, copy of the ota tail} 660 270 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 420 0 0 {name=M13 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 390 0 0 {name=l51 lab=obias_n}
C {lab_pin.sym} 580 420 0 0 {name=l52 lab=en_b}
C {lab_pin.sym} 620 450 0 0 {name=l53 lab=vss}
C {lab_pin.sym} 620 420 0 0 {name=l54 lab=vss}
T {holds the ota tail off with en low} 660 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 560 0 0 {name=M14 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 620 590 0 0 {name=l55 lab=casc_bias}
C {lab_pin.sym} 580 560 0 0 {name=l56 lab=obias_p}
C {lab_pin.sym} 620 530 0 0 {name=l57 lab=vdd}
C {lab_pin.sym} 620 560 0 0 {name=l58 lab=vdd}
T {50 uA into the cascode bias, so that casc_bias settles in about 25 ns after enable} 660 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 700 0 0 {name=M15 l=2u w=50u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 620 670 0 0 {name=l59 lab=casc_bias}
C {lab_pin.sym} 580 700 0 0 {name=l60 lab=casc_bias}
C {lab_pin.sym} 620 730 0 0 {name=l61 lab=casc_ref}
C {lab_pin.sym} 620 700 0 0 {name=l62 lab=vss}
T {M3's current density, so casc_bias sits one M3 gate-source voltage over casc_ref} 660 690 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 620 840 0 0 {name=R15 w=2u l=19u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 620 810 0 0 {name=l63 lab=casc_ref}
C {lab_pin.sym} 620 870 0 0 {name=l65 lab=vss}
T {about 2.5 kohm, sets the drains of M1 and M2 near 0.12 V; they match whatever its value} 660 830 0 0 0.2 0.2 {}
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
T {eight of 3.24 pF, 26 pF with the gates, keeps the filter noise under 1.5 nV at ff_cold} 1260 690 0 0 0.2 0.2 {}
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
C {sg13g2_pr/sg13_lv_nmos.sym} 1800 420 0 0 {name=M25 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 1820 390 0 0 {name=l115 lab=ln_in}
C {lab_pin.sym} 1780 420 0 0 {name=l116 lab=range}
C {lab_pin.sym} 1820 450 0 0 {name=l117 lab=gate_rep}
C {lab_pin.sym} 1820 420 0 0 {name=l118 lab=vss}
T {feeds the gate_ln filter in low-noise mode, in series with R14 so its noise stays off the gates} 1860 410 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 560 0 0 {name=M26 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 590 0 0 {name=l119 lab=ln_in}
C {lab_pin.sym} 1780 560 0 0 {name=l120 lab=range_b}
C {lab_pin.sym} 1820 530 0 0 {name=l121 lab=gate_rep}
C {lab_pin.sym} 1820 560 0 0 {name=l122 lab=vdd}
T {pMOS half, wide for the start-up slew at ss_cold} 1860 550 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 700 0 0 {name=M27 l=1u w=2u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 730 0 0 {name=l123 lab=gate_ln}
C {lab_pin.sym} 1780 700 0 0 {name=l124 lab=range}
C {lab_pin.sym} 1820 670 0 0 {name=l125 lab=vdd}
C {lab_pin.sym} 1820 700 0 0 {name=l126 lab=vdd}
T {gate_ln off in low-power mode, long, its leakage crosses R14 in low-noise mode} 1860 690 0 0 0.2 0.2 {}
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
T {tail-gate filter} 2940 -70 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 3000 0 0 0 {name=C12 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 -30 0 0 {name=n1 lab=gate_lp}
C {lab_pin.sym} 3000 30 0 0 {name=n2 lab=vdd}
T {same as C2} 3060 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 140 0 0 {name=C13 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 110 0 0 {name=n3 lab=gate_lp}
C {lab_pin.sym} 3000 170 0 0 {name=n4 lab=vdd}
T {same as C2} 3060 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 280 0 0 {name=C14 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 250 0 0 {name=n5 lab=gate_lp}
C {lab_pin.sym} 3000 310 0 0 {name=n6 lab=vdd}
T {same as C2} 3060 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 420 0 0 {name=C15 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 390 0 0 {name=n7 lab=gate_lp}
C {lab_pin.sym} 3000 450 0 0 {name=n8 lab=vdd}
T {same as C2} 3060 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 3000 560 0 0 {name=R6 w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3000 530 0 0 {name=n9 lab=gate_rep}
C {lab_pin.sym} 3000 590 0 0 {name=n10 lab=gate_lp}
T {0.81 Mohm, 7 kHz with the tail gate, 9 kHz and 0.9 nV at 1 MHz at ff_cold} 3060 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3000 700 0 0 {name=M34 l=0.13u w=20u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3020 670 0 0 {name=n11 lab=gate_rep}
C {lab_pin.sym} 2980 700 0 0 {name=n12 lab=settle}
C {lab_pin.sym} 3020 730 0 0 {name=n13 lab=gate_lp}
C {lab_pin.sym} 3020 700 0 0 {name=n14 lab=vss}
T {window short across R6, wide because the gates sit 0.48 V above vss at ss_cold} 3060 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 840 0 0 {name=M35 l=0.13u w=40u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 870 0 0 {name=n15 lab=gate_rep}
C {lab_pin.sym} 2980 840 0 0 {name=n16 lab=settle_b}
C {lab_pin.sym} 3020 810 0 0 {name=n17 lab=gate_lp}
C {lab_pin.sym} 3020 840 0 0 {name=n18 lab=gate_lp}
T {pMOS half, own well on gate_lp against body effect, gates sit 0.48 V above vss at ss_cold} 3060 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3000 980 0 0 {name=C16 model=cap_cmim w=60u l=60u m=1 spiceprefix=X}
C {lab_pin.sym} 3000 950 0 0 {name=n19 lab=gate_rep}
C {lab_pin.sym} 3000 1010 0 0 {name=n20 lab=compensation}
T {5.4 pF, dominant pole of the replica loop with the window closed} 3060 970 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3300 980 0 0 {name=R13 w=1u l=4u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3300 950 0 0 {name=n21 lab=compensation}
C {lab_pin.sym} 3300 1010 0 0 {name=n22 lab=vdd}
T {1 kohm, zero near the repd pole, 84 degrees at tt} 3360 970 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 3000 1120 0 0 {name=M36 l=0.13u w=4u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 3020 1150 0 0 {name=n23 lab=gate_rep}
C {lab_pin.sym} 2980 1120 0 0 {name=n24 lab=en}
C {lab_pin.sym} 3020 1090 0 0 {name=n25 lab=vdd}
C {lab_pin.sym} 3020 1120 0 0 {name=n26 lab=vdd}
T {tail gates off with en low, through the open window} 3060 1110 0 0 0 0.2 0.2 {}
T {gate_ln filter} 5940 -70 0 0 0 0.3 0.3 {}
C {sg13g2_pr/cap_cmim.sym} 6000 0 0 0 {name=C23 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 -30 0 0 {name=n27 lab=gate_ln}
C {lab_pin.sym} 6000 30 0 0 {name=n28 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 140 0 0 {name=C24 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 110 0 0 {name=n29 lab=gate_ln}
C {lab_pin.sym} 6000 170 0 0 {name=n30 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 280 0 0 {name=C25 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 250 0 0 {name=n31 lab=gate_ln}
C {lab_pin.sym} 6000 310 0 0 {name=n32 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 420 0 0 {name=C26 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 390 0 0 {name=n33 lab=gate_ln}
C {lab_pin.sym} 6000 450 0 0 {name=n34 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 560 0 0 {name=C27 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 530 0 0 {name=n35 lab=gate_ln}
C {lab_pin.sym} 6000 590 0 0 {name=n36 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 700 0 0 {name=C28 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 670 0 0 {name=n37 lab=gate_ln}
C {lab_pin.sym} 6000 730 0 0 {name=n38 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 6000 840 0 0 {name=C29 model=cap_cmim w=46.5u l=46.5u m=1 spiceprefix=X}
C {lab_pin.sym} 6000 810 0 0 {name=n39 lab=gate_ln}
C {lab_pin.sym} 6000 870 0 0 {name=n40 lab=vdd}
T {same as C2, 22.7 pF for the six units} 6060 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 6000 980 0 0 {name=R14 w=0.5u l=250u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 6000 950 0 0 {name=n41 lab=ln_in}
C {lab_pin.sym} 6000 1010 0 0 {name=n42 lab=gate_ln}
T {same as R6, 10 kHz and 1.1 nV at ff_cold with C23 to C29} 6060 970 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 6000 1120 0 0 {name=M56 l=0.13u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 6020 1090 0 0 {name=n43 lab=ln_in}
C {lab_pin.sym} 5980 1120 0 0 {name=n44 lab=settle}
C {lab_pin.sym} 6020 1150 0 0 {name=n45 lab=gate_ln}
C {lab_pin.sym} 6020 1120 0 0 {name=n46 lab=vss}
T {window short across R14, scaled from M34 to the capacitance} 6060 1110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 6000 1260 0 0 {name=M57 l=0.13u w=32u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 6020 1290 0 0 {name=n47 lab=ln_in}
C {lab_pin.sym} 5980 1260 0 0 {name=n48 lab=settle_b}
C {lab_pin.sym} 6020 1230 0 0 {name=n49 lab=gate_ln}
C {lab_pin.sym} 6020 1260 0 0 {name=n50 lab=gate_ln}
T {scaled from M35} 6060 1250 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 6000 1400 0 0 {name=C30 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 6000 1370 0 0 {name=n51 lab=ln_in}
C {lab_pin.sym} 6000 1430 0 0 {name=n52 lab=vss}
T {switch wiring} 6060 1390 0 0 0 0.2 0.2 {}
T {settling window} 3540 -70 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 3600 0 0 0 {name=R7 w=0.5u l=700u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 -30 0 0 {name=n53 lab=vdd}
C {lab_pin.sym} 3600 30 0 0 {name=n54 lab=timer}
T {2.3 Mohm with C17, window of 2.5 us at tt, 1.9 us at ff_cold} 3660 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 140 0 0 {name=C17 model=cap_cmim w=34.6u l=34.6u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 110 0 0 {name=n55 lab=timer}
C {lab_pin.sym} 3600 170 0 0 {name=n56 lab=vss}
T {1.8 pF} 3660 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 280 0 0 {name=M37 l=0.13u w=2u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 250 0 0 {name=n57 lab=timer}
C {lab_pin.sym} 3580 280 0 0 {name=n58 lab=en_b}
C {lab_pin.sym} 3620 310 0 0 {name=n59 lab=vss}
C {lab_pin.sym} 3620 280 0 0 {name=n60 lab=vss}
T {restarts the window at once with en low} 3660 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 420 0 0 {name=M38 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 390 0 0 {name=n61 lab=timer}
C {lab_pin.sym} 3580 420 0 0 {name=n62 lab=range}
C {lab_pin.sym} 3620 450 0 0 {name=n63 lab=rise}
C {lab_pin.sym} 3620 420 0 0 {name=n64 lab=vss}
T {range rise pulse, empties C17 in 35 ns} 3660 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 560 0 0 {name=M41 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 530 0 0 {name=n65 lab=rise}
C {lab_pin.sym} 3580 560 0 0 {name=n66 lab=range_late_b}
C {lab_pin.sym} 3620 590 0 0 {name=n67 lab=vss}
C {lab_pin.sym} 3620 560 0 0 {name=n68 lab=vss}
T {same as M38} 3660 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 700 0 0 {name=M42 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 670 0 0 {name=n69 lab=timer}
C {lab_pin.sym} 3580 700 0 0 {name=n70 lab=range_b}
C {lab_pin.sym} 3620 730 0 0 {name=n71 lab=fall}
C {lab_pin.sym} 3620 700 0 0 {name=n72 lab=vss}
T {range fall pulse} 3660 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 3600 840 0 0 {name=M43 l=0.13u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 3620 810 0 0 {name=n73 lab=fall}
C {lab_pin.sym} 3580 840 0 0 {name=n74 lab=range_late}
C {lab_pin.sym} 3620 870 0 0 {name=n75 lab=vss}
C {lab_pin.sym} 3620 840 0 0 {name=n76 lab=vss}
T {same as M38} 3660 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 3600 980 0 0 {name=R8 w=0.5u l=97u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 3600 950 0 0 {name=n77 lab=range}
C {lab_pin.sym} 3600 1010 0 0 {name=n78 lab=range_slow}
T {50 kohm with C18 delays range by 35 ns, the pulse width} 3660 970 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 3600 1120 0 0 {name=C18 model=cap_cmim w=25.8u l=25.8u m=1 spiceprefix=X}
C {lab_pin.sym} 3600 1090 0 0 {name=n79 lab=range_slow}
C {lab_pin.sym} 3600 1150 0 0 {name=n80 lab=vss}
T {1 pF} 3660 1110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 0 0 0 {name=M44 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 30 0 0 {name=n81 lab=range_late_b}
C {lab_pin.sym} 4180 0 0 0 {name=n82 lab=range_slow}
C {lab_pin.sym} 4220 -30 0 0 {name=n83 lab=vdd}
C {lab_pin.sym} 4220 0 0 0 {name=n84 lab=vdd}
T {delayed range, inverted} 4260 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 140 0 0 {name=M45 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 110 0 0 {name=n85 lab=range_late_b}
C {lab_pin.sym} 4180 140 0 0 {name=n86 lab=range_slow}
C {lab_pin.sym} 4220 170 0 0 {name=n87 lab=vss}
C {lab_pin.sym} 4220 140 0 0 {name=n88 lab=vss}
T {half the pMOS width} 4260 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 280 0 0 {name=M46 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 310 0 0 {name=n89 lab=range_late}
C {lab_pin.sym} 4180 280 0 0 {name=n90 lab=range_late_b}
C {lab_pin.sym} 4220 250 0 0 {name=n91 lab=vdd}
C {lab_pin.sym} 4220 280 0 0 {name=n92 lab=vdd}
T {delayed range} 4260 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 420 0 0 {name=M47 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 390 0 0 {name=n93 lab=range_late}
C {lab_pin.sym} 4180 420 0 0 {name=n94 lab=range_late_b}
C {lab_pin.sym} 4220 450 0 0 {name=n95 lab=vss}
C {lab_pin.sym} 4220 420 0 0 {name=n96 lab=vss}
T {half the pMOS width} 4260 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 560 0 0 {name=M39 l=1u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 590 0 0 {name=n97 lab=running}
C {lab_pin.sym} 4180 560 0 0 {name=n98 lab=timer}
C {lab_pin.sym} 4220 530 0 0 {name=n99 lab=vdd}
C {lab_pin.sym} 4220 560 0 0 {name=n100 lab=vdd}
T {long devices limit the crowbar current on the slow timer ramp} 4260 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4200 700 0 0 {name=M40 l=1u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4220 670 0 0 {name=n101 lab=running}
C {lab_pin.sym} 4180 700 0 0 {name=n102 lab=timer}
C {lab_pin.sym} 4220 730 0 0 {name=n103 lab=vss}
C {lab_pin.sym} 4220 700 0 0 {name=n104 lab=vss}
T {trip near vdd/2} 4260 690 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4200 840 0 0 {name=M48 l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4220 870 0 0 {name=n105 lab=closing_r}
C {lab_pin.sym} 4180 840 0 0 {name=n106 lab=running}
C {lab_pin.sym} 4220 810 0 0 {name=n107 lab=vdd}
C {lab_pin.sym} 4220 840 0 0 {name=n108 lab=vdd}
T {closes the window through R9} 4260 830 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 4200 980 0 0 {name=R9 w=0.5u l=230u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 4200 950 0 0 {name=n109 lab=closing_r}
C {lab_pin.sym} 4200 1010 0 0 {name=n110 lab=closing}
T {117 kohm with C19, 175 ns, so the short turns off slowly} 4260 970 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 4200 1120 0 0 {name=C19 model=cap_cmim w=31.6u l=31.6u m=1 spiceprefix=X}
C {lab_pin.sym} 4200 1090 0 0 {name=n111 lab=closing}
C {lab_pin.sym} 4200 1150 0 0 {name=n112 lab=vss}
T {1.5 pF} 4260 1110 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 0 0 0 {name=M49 l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 -30 0 0 {name=n113 lab=closing}
C {lab_pin.sym} 4780 0 0 0 {name=n114 lab=running}
C {lab_pin.sym} 4820 30 0 0 {name=n115 lab=vss}
C {lab_pin.sym} 4820 0 0 0 {name=n116 lab=vss}
T {opens the window in a few ns} 4860 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 140 0 0 {name=M50 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 170 0 0 {name=n117 lab=settle}
C {lab_pin.sym} 4780 140 0 0 {name=n118 lab=closing}
C {lab_pin.sym} 4820 110 0 0 {name=n119 lab=vdd}
C {lab_pin.sym} 4820 140 0 0 {name=n120 lab=vdd}
T {settle high while the window is open, full rail for the core} 4860 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 280 0 0 {name=M51 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 250 0 0 {name=n121 lab=settle}
C {lab_pin.sym} 4780 280 0 0 {name=n122 lab=closing}
C {lab_pin.sym} 4820 310 0 0 {name=n123 lab=vss}
C {lab_pin.sym} 4820 280 0 0 {name=n124 lab=vss}
T {long for a slow edge on the short} 4860 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 4800 420 0 0 {name=M52 l=0.5u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 4820 450 0 0 {name=n125 lab=settle_b}
C {lab_pin.sym} 4780 420 0 0 {name=n126 lab=settle}
C {lab_pin.sym} 4820 390 0 0 {name=n127 lab=vdd}
C {lab_pin.sym} 4820 420 0 0 {name=n128 lab=vdd}
T {drives the pMOS half of the short} 4860 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 4800 560 0 0 {name=M53 l=0.5u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 4820 530 0 0 {name=n129 lab=settle_b}
C {lab_pin.sym} 4780 560 0 0 {name=n130 lab=settle}
C {lab_pin.sym} 4820 590 0 0 {name=n131 lab=vss}
C {lab_pin.sym} 4820 560 0 0 {name=n132 lab=vss}
T {half the pMOS width} 4860 550 0 0 0 0.2 0.2 {}
T {varactor bias} 5340 -70 0 0 0 0.3 0.3 {}
C {sg13g2_pr/rhigh.sym} 5400 0 0 0 {name=R10 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 -30 0 0 {name=n133 lab=plate}
C {lab_pin.sym} 5400 30 0 0 {name=n134 lab=divider}
T {3 x 82 kohm, varbias at plate/3, 2.4 uA} 5460 -10 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 140 0 0 {name=R11 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 110 0 0 {name=n135 lab=divider}
C {lab_pin.sym} 5400 170 0 0 {name=n136 lab=varbias}
T {same as R10} 5460 130 0 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 5400 280 0 0 {name=R12 w=0.5u l=30u model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 5400 250 0 0 {name=n137 lab=varbias}
C {lab_pin.sym} 5400 310 0 0 {name=n138 lab=vss}
T {same as R10} 5460 270 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 5400 420 0 0 {name=C20 model=cap_cmim w=41u l=41u m=1 spiceprefix=X}
C {lab_pin.sym} 5400 390 0 0 {name=n139 lab=varbias}
C {lab_pin.sym} 5400 450 0 0 {name=n140 lab=vss}
T {2.5 pF decoupling, 2.25 pF at the low edge} 5460 410 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 560 0 0 {name=C21 model=cparasitic C=20f spiceprefix=X}
C {lab_pin.sym} 5400 530 0 0 {name=n141 lab=gate_rep}
C {lab_pin.sym} 5400 590 0 0 {name=n142 lab=vss}
T {replica gate wiring} 5460 550 0 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 5400 700 0 0 {name=C22 model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 5400 670 0 0 {name=n143 lab=settle}
C {lab_pin.sym} 5400 730 0 0 {name=n144 lab=vss}
T {settle wiring across the core} 5460 690 0 0 0 0.2 0.2 {}
T {reference cascode and buffer bias} -1060 -70 0 0 0.3 0.3 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 0 0 0 {name=M1c l=2u w=50u ng=4 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 -30 0 0 {name=l1c1 lab=iref}
C {lab_pin.sym} -1020 0 0 0 {name=l1c2 lab=casc_bias}
C {lab_pin.sym} -980 30 0 0 {name=l1c3 lab=ref_d}
C {lab_pin.sym} -980 0 0 0 {name=l1c4 lab=vss}
T {a quarter of M3 at a quarter of its current} -940 -10 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1000 140 0 0 {name=M17 l=1u w=32u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -980 170 0 0 {name=l171 lab=nbias}
C {lab_pin.sym} -1020 140 0 0 {name=l172 lab=obias_p}
C {lab_pin.sym} -980 110 0 0 {name=l173 lab=vdd}
C {lab_pin.sym} -980 140 0 0 {name=l174 lab=vdd}
T {four of M10, 50 uA for the buffer and start-up mirrors} -940 130 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 280 0 0 {name=M18 l=4u w=16u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 250 0 0 {name=l181 lab=nbias}
C {lab_pin.sym} -1020 280 0 0 {name=l182 lab=nbias}
C {lab_pin.sym} -980 310 0 0 {name=l183 lab=vss}
C {lab_pin.sym} -980 280 0 0 {name=l184 lab=vss}
T {nbias diode, the size the buffer sinks and M4 were set against} -940 270 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 420 0 0 {name=C31 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 390 0 0 {name=l311 lab=casc_bias}
C {lab_pin.sym} -1000 450 0 0 {name=l312 lab=vss}
T {5 pF, holds the cascode gates still at the loop's crossover; without it M3's 2 pF gate gave a 5 MHz pole pair and 18 degrees} -940 410 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} -1000 560 0 0 {name=C32 model=cap_cmim w=58u l=58u m=1 spiceprefix=X}
C {lab_pin.sym} -1000 530 0 0 {name=l321 lab=sink_gate}
C {lab_pin.sym} -1000 590 0 0 {name=l322 lab=vss}
T {5 pF on the reference gate, 4 degrees more margin and less reference noise} -940 550 0 0 0.2 0.2 {}
