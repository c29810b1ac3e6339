v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1200 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1200 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -1200 -860 0 0 {name=p3 lab=tankp}
C {ipin.sym} -1200 -840 0 0 {name=p4 lab=tankn}
C {ipin.sym} -1200 -820 0 0 {name=p5 lab=nbias}
C {ipin.sym} -1200 -800 0 0 {name=p6 lab=en}
C {opin.sym} -1200 -780 0 0 {name=p7 lab=outp}
C {opin.sym} -1200 -760 0 0 {name=p8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -600 -700 0 0 {name=Ccp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -600 -730 0 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} -600 -670 0 1 {name=l2 sig_type=std_logic lab=tankp}
T {300 fF keeps 0.95 of the tank swing on the gate. Bottom plate (MINUS) on the tank side keeps its parasitic off the gate.} -570 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 400 -700 0 0 {name=Ccn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 400 -730 0 1 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 -670 0 1 {name=l4 sig_type=std_logic lab=tankn}
T {same as Ccp} 430 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -600 -450 0 0 {name=Rgp w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -600 -480 0 1 {name=l5 sig_type=std_logic lab=gbias}
C {lab_pin.sym} -600 -420 0 1 {name=l6 sig_type=std_logic lab=gp}
T {21 kohm. With the coupling capacitor the high-pass corner is about 25 MHz.} -570 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 400 -450 0 0 {name=Rgn w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 400 -480 0 1 {name=l7 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 400 -420 0 1 {name=l8 sig_type=std_logic lab=gn}
T {same as Rgp} 430 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -900 0 0 {name=Rtop w=0.5u l=10.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -100 -870 0 1 {name=l10 sig_type=std_logic lab=gbias}
T {5.7 kohm over 51.5 kohm puts gbias at 0.9 vdd, so the gate stays under 1.65 V to bulk with 0.45 V peak at ff_cold.} -70 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -100 -700 0 0 {name=Rbot w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -100 -730 0 1 {name=l11 sig_type=std_logic lab=gbias}
C {lab_pin.sym} -100 -670 0 1 {name=l12 sig_type=std_logic lab=dbot}
T {divider draws about 21 uA} -70 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -120 -520 0 0 {name=Mdiv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -100 -550 0 1 {name=l13 sig_type=std_logic lab=dbot}
C {lab_pin.sym} -140 -520 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} -100 -490 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -100 -520 0 1 {name=l16 sig_type=std_logic lab=vss}
T {opens the divider with en low, so the disabled cell draws under 1 uA} -30 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -620 -200 0 0 {name=Mfp l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -600 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -640 -200 0 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} -600 -170 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -600 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {24u/0.13u in 12 fingers. Gain 0.71 at ss_hot into the 50 fF load. A wider device adds input capacitance for no gain.} -530 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 380 -200 0 0 {name=Mfn l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 400 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 360 -200 0 0 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 400 -170 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 400 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as Mfp} 470 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1000 100 0 0 {name=Msp1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -980 70 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1020 100 0 0 {name=l26 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -980 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -980 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 100 0 0 {name=Msn1 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 70 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 80 100 0 0 {name=l30 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 120 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 100 0 1 {name=l32 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -880 100 0 0 {name=Msp2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -860 70 0 1 {name=l33 sig_type=std_logic lab=outp}
C {lab_pin.sym} -900 100 0 0 {name=l34 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -860 130 0 1 {name=l35 sig_type=std_logic lab=vss}
C {lab_pin.sym} -860 100 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 220 100 0 0 {name=Msn2 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 240 70 0 1 {name=l37 sig_type=std_logic lab=outn}
C {lab_pin.sym} 200 100 0 0 {name=l38 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 240 130 0 1 {name=l39 sig_type=std_logic lab=vss}
C {lab_pin.sym} 240 100 0 1 {name=l40 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -760 100 0 0 {name=Msp3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -740 70 0 1 {name=l41 sig_type=std_logic lab=outp}
C {lab_pin.sym} -780 100 0 0 {name=l42 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -740 130 0 1 {name=l43 sig_type=std_logic lab=vss}
C {lab_pin.sym} -740 100 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 340 100 0 0 {name=Msn3 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 360 70 0 1 {name=l45 sig_type=std_logic lab=outn}
C {lab_pin.sym} 320 100 0 0 {name=l46 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 360 130 0 1 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 360 100 0 1 {name=l48 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -640 100 0 0 {name=Msp4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -620 70 0 1 {name=l49 sig_type=std_logic lab=outp}
C {lab_pin.sym} -660 100 0 0 {name=l50 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -620 130 0 1 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} -620 100 0 1 {name=l52 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 460 100 0 0 {name=Msn4 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 480 70 0 1 {name=l53 sig_type=std_logic lab=outn}
C {lab_pin.sym} 440 100 0 0 {name=l54 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 480 130 0 1 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 480 100 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -520 100 0 0 {name=Msp5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -500 70 0 1 {name=l57 sig_type=std_logic lab=outp}
C {lab_pin.sym} -540 100 0 0 {name=l58 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -500 130 0 1 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} -500 100 0 1 {name=l60 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 580 100 0 0 {name=Msn5 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 600 70 0 1 {name=l61 sig_type=std_logic lab=outn}
C {lab_pin.sym} 560 100 0 0 {name=l62 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 600 130 0 1 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 600 100 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 100 0 0 {name=Msp6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 70 0 1 {name=l65 sig_type=std_logic lab=outp}
C {lab_pin.sym} -420 100 0 0 {name=l66 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -380 130 0 1 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} -380 100 0 1 {name=l68 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 100 0 0 {name=Msn6 l=1u w=4u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 720 70 0 1 {name=l69 sig_type=std_logic lab=outn}
C {lab_pin.sym} 680 100 0 0 {name=l70 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 720 130 0 1 {name=l71 sig_type=std_logic lab=vss}
C {lab_pin.sym} 720 100 0 1 {name=l72 sig_type=std_logic lab=vss}
T {copies of the 4u/1u reference diode, 300 uA a side for the follower gm and the falling slope into the load} -1000 160 0 0 0.2 0.2 {}
T {same as Msp1 to Msp6} 100 160 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -900 400 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -880 430 0 1 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} -920 400 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} -880 370 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -880 400 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {local inverter of en} -810 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -900 550 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -880 520 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} -920 550 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} -880 580 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -880 550 0 1 {name=l80 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} -400 400 0 0 {name=Mpassn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -380 370 0 1 {name=l81 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -420 400 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} -380 430 0 1 {name=l83 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -380 400 0 1 {name=l84 sig_type=std_logic lab=vss}
T {full pass gate, because nbias leaves little nMOS overdrive at 1.08 V} -310 380 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -400 550 0 0 {name=Mpassp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -380 580 0 1 {name=l85 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -420 550 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} -380 520 0 1 {name=l87 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -380 550 0 1 {name=l88 sig_type=std_logic lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 100 450 0 0 {name=Moff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 120 420 0 1 {name=l89 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 80 450 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} 120 480 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} 120 450 0 1 {name=l92 sig_type=std_logic lab=vss}
T {holds the sinks off with en low} 190 430 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 700 400 0 0 {name=Cwtp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 700 370 0 1 {name=l93 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 700 430 0 1 {name=l94 sig_type=std_logic lab=vss}
T {route from the tank} 730 390 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 400 0 0 {name=Cwtn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 900 370 0 1 {name=l95 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 900 430 0 1 {name=l96 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 600 0 0 {name=Cwop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 700 570 0 1 {name=l97 sig_type=std_logic lab=outp}
C {lab_pin.sym} 700 630 0 1 {name=l98 sig_type=std_logic lab=vss}
T {route to the divider input} 730 590 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 900 600 0 0 {name=Cwon model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 900 570 0 1 {name=l99 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 630 0 1 {name=l100 sig_type=std_logic lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 400 0 0 {name=Cwsg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 1100 370 0 1 {name=l101 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 1100 430 0 1 {name=l102 sig_type=std_logic lab=vss}
T {sink gate line across both sides} 1130 390 0 0 0.2 0.2 {}
