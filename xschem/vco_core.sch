v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=vdd}
C {iopin.sym} -400 -580 0 0 {name=p2 lab=vss}
C {iopin.sym} -400 -560 0 0 {name=p3 lab=tankp}
C {iopin.sym} -400 -540 0 0 {name=p4 lab=tankn}
C {ipin.sym} -400 -520 0 0 {name=p5 lab=vtune}
C {ipin.sym} -400 -500 0 0 {name=p6 lab=band0}
C {ipin.sym} -400 -480 0 0 {name=p7 lab=band1}
C {ipin.sym} -400 -460 0 0 {name=p8 lab=band2}
C {ipin.sym} -400 -440 0 0 {name=p9 lab=gate_lp}
C {ipin.sym} -400 -420 0 0 {name=p10 lab=gate_ln}
C {iopin.sym} -400 -400 0 0 {name=p11 lab=source}
C {opin.sym} -400 -380 0 0 {name=p12 lab=repd}
C {ipin.sym} -400 -360 0 0 {name=p13 lab=plate}
C {ipin.sym} -400 -340 0 0 {name=p14 lab=gate_rep}
C {ipin.sym} -400 -320 0 0 {name=p15 lab=varbias}
C {ipin.sym} -400 -300 0 0 {name=p16 lab=settle}
T {pair: gm/Id 15 at 0.4 mA, ss 85 C} -200 -800 0 0 0.2 0.2 {}
T {a wider pair adds more tank capacitance than the band plan has.} -200 -780 0 0 0.2 0.2 {}
T {wells on vdd raise Vth and keep source above the OTA floor} -200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=Mpairp l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -670 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -120 -700 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} -80 -730 0 0 {name=l3 lab=source}
C {lab_pin.sym} -80 -700 0 0 {name=l4 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=Mpairn l=0.13u w=150u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 80 -700 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 120 -730 0 0 {name=l7 lab=source}
C {lab_pin.sym} 120 -700 0 0 {name=l8 lab=vdd}
T {tail units: 200 uA each, L 0.5u for output resistance, in saturation at 0.28 V (ss_cold)} 300 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -850 0 0 {name=Mtail1 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l9 lab=source}
C {lab_pin.sym} 280 -850 0 0 {name=l10 lab=gate_lp}
C {lab_pin.sym} 320 -880 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -850 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -850 0 0 {name=Mtail2 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -820 0 0 {name=l13 lab=source}
C {lab_pin.sym} 400 -850 0 0 {name=l14 lab=gate_lp}
C {lab_pin.sym} 440 -880 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 440 -850 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -850 0 0 {name=Mtail3 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -820 0 0 {name=l17 lab=source}
C {lab_pin.sym} 520 -850 0 0 {name=l18 lab=gate_lp}
C {lab_pin.sym} 560 -880 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 560 -850 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -850 0 0 {name=Mtail4 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 0 {name=l21 lab=source}
C {lab_pin.sym} 640 -850 0 0 {name=l22 lab=gate_lp}
C {lab_pin.sym} 680 -880 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -850 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -850 0 0 {name=Mtail5 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -820 0 0 {name=l25 lab=source}
C {lab_pin.sym} 760 -850 0 0 {name=l26 lab=gate_ln}
C {lab_pin.sym} 800 -880 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -850 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -850 0 0 {name=Mtail6 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l29 lab=source}
C {lab_pin.sym} 880 -850 0 0 {name=l30 lab=gate_ln}
C {lab_pin.sym} 920 -880 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -850 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -850 0 0 {name=Mtail7 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -820 0 0 {name=l33 lab=source}
C {lab_pin.sym} 1000 -850 0 0 {name=l34 lab=gate_ln}
C {lab_pin.sym} 1040 -880 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1040 -850 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -850 0 0 {name=Mtail8 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -820 0 0 {name=l37 lab=source}
C {lab_pin.sym} 1120 -850 0 0 {name=l38 lab=gate_ln}
C {lab_pin.sym} 1160 -880 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 -850 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -850 0 0 {name=Mtail9 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -820 0 0 {name=l41 lab=source}
C {lab_pin.sym} 1240 -850 0 0 {name=l42 lab=gate_ln}
C {lab_pin.sym} 1280 -880 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 -850 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -850 0 0 {name=Mtail10 l=0.5u w=72u ng=8 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -820 0 0 {name=l45 lab=source}
C {lab_pin.sym} 1360 -850 0 0 {name=l46 lab=gate_ln}
C {lab_pin.sym} 1400 -880 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1400 -850 0 0 {name=l48 lab=vdd}
T {replica: half a tail unit, 100 uA, for a 0.9 % current sigma} 1550 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -850 0 0 {name=Mrep l=0.5u w=36u ng=4 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -820 0 0 {name=l49 lab=repd}
C {lab_pin.sym} 1580 -850 0 0 {name=l50 lab=gate_rep}
C {lab_pin.sym} 1620 -880 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 -850 0 0 {name=l52 lab=vdd}
T {varactors: 0.15 pF a side over Vtune in the low-noise swing} -200 -600 0 0 0.2 0.2 {}
T {gates ac coupled so the swing plus vtune stays under the oxide limit} -200 -580 0 0 0.2 0.2 {}
T {gates sit at plate/3 (0.2 V), which moves the c-v step to mid range} -200 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 0 {name=Mvarp l=0.5u w=104u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -450 0 0 {name=l53 lab=vtune}
C {lab_pin.sym} -120 -480 0 0 {name=l54 lab=vargp}
C {lab_pin.sym} -80 -510 0 0 {name=l55 lab=vtune}
C {lab_pin.sym} -80 -480 0 0 {name=l56 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=Mvarn l=0.5u w=104u ng=52 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l57 lab=vtune}
C {lab_pin.sym} 80 -480 0 0 {name=l58 lab=vargn}
C {lab_pin.sym} 120 -510 0 0 {name=l59 lab=vtune}
C {lab_pin.sym} 120 -480 0 0 {name=l60 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} -60 -380 0 0 {name=Ccplp model=cap_cmim w=23.5e-6 l=23.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -410 0 0 {name=l61 lab=tankp}
C {lab_pin.sym} -60 -350 0 0 {name=l62 lab=vargp}
C {sg13g2_pr/cap_cmim.sym} 140 -380 0 0 {name=Ccpln model=cap_cmim w=23.5e-6 l=23.5e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -410 0 0 {name=l63 lab=tankn}
C {lab_pin.sym} 140 -350 0 0 {name=l64 lab=vargn}
T {40 kOhm to the bias tap} 0 -430 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -380 0 0 {name=Rvarp w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l65 lab=vargp}
C {lab_pin.sym} 0 -350 0 0 {name=l66 lab=varbias}
C {sg13g2_pr/rppd.sym} 200 -380 0 0 {name=Rvarn w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -410 0 0 {name=l67 lab=vargn}
C {lab_pin.sym} 200 -350 0 0 {name=l68 lab=varbias}
T {fixed: 55 fF centres code 4 at 0.6 V on the channels} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -480 0 0 {name=Cfixp model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -510 0 0 {name=l75 lab=tankp}
C {lab_pin.sym} 350 -450 0 0 {name=l76 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -480 0 0 {name=Cfixn model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -510 0 0 {name=l77 lab=tankn}
C {lab_pin.sym} 500 -450 0 0 {name=l78 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 700 -480 0 0 {name=Cwtankp model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 700 -510 0 0 {name=l79 lab=tankp}
C {lab_pin.sym} 700 -450 0 0 {name=l80 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 800 -480 0 0 {name=Cwtankn model=cparasitic C=100f spiceprefix=X}
C {lab_pin.sym} 800 -510 0 0 {name=l81 lab=tankn}
C {lab_pin.sym} 800 -450 0 0 {name=l82 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 900 -480 0 0 {name=Cwsource model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 900 -510 0 0 {name=l83 lab=source}
C {lab_pin.sym} 900 -450 0 0 {name=l84 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1000 -480 0 0 {name=Cwgatelp model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1000 -510 0 0 {name=l85 lab=gate_lp}
C {lab_pin.sym} 1000 -450 0 0 {name=l86 lab=vss}
C {sg13g2_pr/cap_cpara.sym} 1100 -480 0 0 {name=Cwgateln model=cparasitic C=50f spiceprefix=X}
C {lab_pin.sym} 1100 -510 0 0 {name=l87 lab=gate_ln}
C {lab_pin.sym} 1100 -450 0 0 {name=l88 lab=vss}
T {estimated wire loads} 700 -560 0 0 0.2 0.2 {}
T {bank units: 56 fF, one code is 1.8 % at the top of the low-noise range} -200 -340 0 0 0.2 0.2 {}
T {switches: 26u a unit, Q of an on unit about 45 at 2.4 GHz} -200 -320 0 0 0.2 0.2 {}
T {plate resistors: 40 kOhm, a light load on the tank} -200 -300 0 0 0.2 0.2 {}
T {bit inverters run from plate and drive the far end of the plate resistors.} -200 -280 0 0 0.2 0.2 {}
T {an off bit holds its plates at plate, an on bit pulls them to ground} -200 -260 0 0 0.2 0.2 {}
T {through its own nMOS, so plate never feeds an on switch} -200 -240 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=Cb0p1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l89 lab=tankp}
C {lab_pin.sym} 100 -90 0 0 {name=l90 lab=bot0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=Msw0p l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l91 lab=bot0p}
C {lab_pin.sym} 230 0 0 0 {name=l92 lab=band0}
C {lab_pin.sym} 270 30 0 0 {name=l93 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l94 lab=vss}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=Rpl0p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l95 lab=bot0p}
C {lab_pin.sym} 160 30 0 0 {name=l96 lab=hold0}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=Cb0n1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -150 0 0 {name=l97 lab=tankn}
C {lab_pin.sym} 700 -90 0 0 {name=l98 lab=bot0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=Msw0n l=0.13u w=26u ng=13 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l99 lab=bot0n}
C {lab_pin.sym} 530 0 0 0 {name=l100 lab=band0}
C {lab_pin.sym} 570 30 0 0 {name=l101 lab=vss}
C {lab_pin.sym} 570 0 0 0 {name=l102 lab=vss}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rpl0n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l103 lab=bot0n}
C {lab_pin.sym} 640 30 0 0 {name=l104 lab=hold0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=Minvp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l105 lab=hold0}
C {lab_pin.sym} 380 -40 0 0 {name=l106 lab=band0}
C {lab_pin.sym} 420 -70 0 0 {name=l107 lab=plate}
C {lab_pin.sym} 420 -40 0 0 {name=l108 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=Minvn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l109 lab=hold0}
C {lab_pin.sym} 380 60 0 0 {name=l110 lab=band0}
C {lab_pin.sym} 420 90 0 0 {name=l111 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l112 lab=vss}
T {bit 0 inverter, minimum size, carries only leakage} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 240 0 0 {name=Cb1p1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 210 0 0 {name=l113 lab=tankp}
C {lab_pin.sym} 100 270 0 0 {name=l114 lab=bot1p}
C {sg13g2_pr/cap_cmim.sym} 20 240 0 0 {name=Cb1p2 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l115 lab=tankp}
C {lab_pin.sym} 20 270 0 0 {name=l116 lab=bot1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 360 0 0 {name=Msw1p l=0.13u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l117 lab=bot1p}
C {lab_pin.sym} 230 360 0 0 {name=l118 lab=band1}
C {lab_pin.sym} 270 390 0 0 {name=l119 lab=vss}
C {lab_pin.sym} 270 360 0 0 {name=l120 lab=vss}
C {sg13g2_pr/rppd.sym} 160 360 0 0 {name=Rpl1p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 330 0 0 {name=l121 lab=bot1p}
C {lab_pin.sym} 160 390 0 0 {name=l122 lab=hold1}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=Cb1n1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 210 0 0 {name=l123 lab=tankn}
C {lab_pin.sym} 700 270 0 0 {name=l124 lab=bot1n}
C {sg13g2_pr/cap_cmim.sym} 780 240 0 0 {name=Cb1n2 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l125 lab=tankn}
C {lab_pin.sym} 780 270 0 0 {name=l126 lab=bot1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 360 0 0 {name=Msw1n l=0.13u w=52u ng=26 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 330 0 0 {name=l127 lab=bot1n}
C {lab_pin.sym} 530 360 0 0 {name=l128 lab=band1}
C {lab_pin.sym} 570 390 0 0 {name=l129 lab=vss}
C {lab_pin.sym} 570 360 0 0 {name=l130 lab=vss}
C {sg13g2_pr/rppd.sym} 640 360 0 0 {name=Rpl1n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 330 0 0 {name=l131 lab=bot1n}
C {lab_pin.sym} 640 390 0 0 {name=l132 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=Minvp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l133 lab=hold1}
C {lab_pin.sym} 380 320 0 0 {name=l134 lab=band1}
C {lab_pin.sym} 420 290 0 0 {name=l135 lab=plate}
C {lab_pin.sym} 420 320 0 0 {name=l136 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=Minvn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l137 lab=hold1}
C {lab_pin.sym} 380 420 0 0 {name=l138 lab=band1}
C {lab_pin.sym} 420 450 0 0 {name=l139 lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l140 lab=vss}
T {bit 1 inverter, minimum size, carries only leakage} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=Cb2p1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l141 lab=tankp}
C {lab_pin.sym} 100 630 0 0 {name=l142 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} 20 600 0 0 {name=Cb2p2 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l143 lab=tankp}
C {lab_pin.sym} 20 630 0 0 {name=l144 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} -60 600 0 0 {name=Cb2p3 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 570 0 0 {name=l145 lab=tankp}
C {lab_pin.sym} -60 630 0 0 {name=l146 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} -140 600 0 0 {name=Cb2p4 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 570 0 0 {name=l147 lab=tankp}
C {lab_pin.sym} -140 630 0 0 {name=l148 lab=bot2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 720 0 0 {name=Msw2p l=0.13u w=104u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 690 0 0 {name=l149 lab=bot2p}
C {lab_pin.sym} 230 720 0 0 {name=l150 lab=band2}
C {lab_pin.sym} 270 750 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 270 720 0 0 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 160 720 0 0 {name=Rpl2p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 690 0 0 {name=l153 lab=bot2p}
C {lab_pin.sym} 160 750 0 0 {name=l154 lab=hold2}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=Cb2n1 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l155 lab=tankn}
C {lab_pin.sym} 700 630 0 0 {name=l156 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=Cb2n2 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l157 lab=tankn}
C {lab_pin.sym} 780 630 0 0 {name=l158 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 860 600 0 0 {name=Cb2n3 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l159 lab=tankn}
C {lab_pin.sym} 860 630 0 0 {name=l160 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 940 600 0 0 {name=Cb2n4 model=cap_cmim w=6.1e-6 l=6.1e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l161 lab=tankn}
C {lab_pin.sym} 940 630 0 0 {name=l162 lab=bot2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 720 0 0 {name=Msw2n l=0.13u w=104u ng=52 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 690 0 0 {name=l163 lab=bot2n}
C {lab_pin.sym} 530 720 0 0 {name=l164 lab=band2}
C {lab_pin.sym} 570 750 0 0 {name=l165 lab=vss}
C {lab_pin.sym} 570 720 0 0 {name=l166 lab=vss}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=Rpl2n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 690 0 0 {name=l167 lab=bot2n}
C {lab_pin.sym} 640 750 0 0 {name=l168 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=Minvp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 0 {name=l169 lab=hold2}
C {lab_pin.sym} 380 680 0 0 {name=l170 lab=band2}
C {lab_pin.sym} 420 650 0 0 {name=l171 lab=plate}
C {lab_pin.sym} 420 680 0 0 {name=l172 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=Minvn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l173 lab=hold2}
C {lab_pin.sym} 380 780 0 0 {name=l174 lab=band2}
C {lab_pin.sym} 420 810 0 0 {name=l175 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l176 lab=vss}
T {bit 2 inverter, minimum size, carries only leakage} 460 660 0 0 0.2 0.2 {}
