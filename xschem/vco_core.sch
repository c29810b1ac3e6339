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
T {pair: weak inversion at 0.4 mA a side, so more width adds tank capacitance and no gm} -200 -800 0 0 0.2 0.2 {}
T {220u keeps the low-power loop gain at ss_hot near 2 with the 5.2 nH coil} -200 -780 0 0 0.2 0.2 {}
T {wells on source lower Vsg, so the drain-source peak at ff_cold stays under 1.5 V} -200 -760 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -700 0 0 {name=Mpairp l=0.13u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -670 0 0 {name=l1 lab=tankp}
C {lab_pin.sym} -120 -700 0 0 {name=l2 lab=tankn}
C {lab_pin.sym} -80 -730 0 0 {name=l3 lab=source}
C {lab_pin.sym} -80 -700 0 0 {name=l4 lab=source}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -700 0 0 {name=Mpairn l=0.13u w=220u ng=44 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -670 0 0 {name=l5 lab=tankn}
C {lab_pin.sym} 80 -700 0 0 {name=l6 lab=tankp}
C {lab_pin.sym} 120 -730 0 0 {name=l7 lab=source}
C {lab_pin.sym} 120 -700 0 0 {name=l8 lab=source}
T {tail units: 200 uA each at gm/Id 5 to 6 and 90 um2 of gate, for low 1/f noise} 300 -960 0 0 0.2 0.2 {}
T {gate_lp drives the four low-power units, gate_ln the six added in low-noise mode} 300 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 300 -850 0 0 {name=Mtail1 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 320 -820 0 0 {name=l9 lab=source}
C {lab_pin.sym} 280 -850 0 0 {name=l10 lab=gate_lp}
C {lab_pin.sym} 320 -880 0 0 {name=l11 lab=vdd}
C {lab_pin.sym} 320 -850 0 0 {name=l12 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -850 0 0 {name=Mtail2 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 440 -820 0 0 {name=l13 lab=source}
C {lab_pin.sym} 400 -850 0 0 {name=l14 lab=gate_lp}
C {lab_pin.sym} 440 -880 0 0 {name=l15 lab=vdd}
C {lab_pin.sym} 440 -850 0 0 {name=l16 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 540 -850 0 0 {name=Mtail3 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 560 -820 0 0 {name=l17 lab=source}
C {lab_pin.sym} 520 -850 0 0 {name=l18 lab=gate_lp}
C {lab_pin.sym} 560 -880 0 0 {name=l19 lab=vdd}
C {lab_pin.sym} 560 -850 0 0 {name=l20 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 660 -850 0 0 {name=Mtail4 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 680 -820 0 0 {name=l21 lab=source}
C {lab_pin.sym} 640 -850 0 0 {name=l22 lab=gate_lp}
C {lab_pin.sym} 680 -880 0 0 {name=l23 lab=vdd}
C {lab_pin.sym} 680 -850 0 0 {name=l24 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -850 0 0 {name=Mtail5 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 800 -820 0 0 {name=l25 lab=source}
C {lab_pin.sym} 760 -850 0 0 {name=l26 lab=gate_ln}
C {lab_pin.sym} 800 -880 0 0 {name=l27 lab=vdd}
C {lab_pin.sym} 800 -850 0 0 {name=l28 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 900 -850 0 0 {name=Mtail6 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 920 -820 0 0 {name=l29 lab=source}
C {lab_pin.sym} 880 -850 0 0 {name=l30 lab=gate_ln}
C {lab_pin.sym} 920 -880 0 0 {name=l31 lab=vdd}
C {lab_pin.sym} 920 -850 0 0 {name=l32 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -850 0 0 {name=Mtail7 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1040 -820 0 0 {name=l33 lab=source}
C {lab_pin.sym} 1000 -850 0 0 {name=l34 lab=gate_ln}
C {lab_pin.sym} 1040 -880 0 0 {name=l35 lab=vdd}
C {lab_pin.sym} 1040 -850 0 0 {name=l36 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1140 -850 0 0 {name=Mtail8 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1160 -820 0 0 {name=l37 lab=source}
C {lab_pin.sym} 1120 -850 0 0 {name=l38 lab=gate_ln}
C {lab_pin.sym} 1160 -880 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 1160 -850 0 0 {name=l40 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 -850 0 0 {name=Mtail9 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1280 -820 0 0 {name=l41 lab=source}
C {lab_pin.sym} 1240 -850 0 0 {name=l42 lab=gate_ln}
C {lab_pin.sym} 1280 -880 0 0 {name=l43 lab=vdd}
C {lab_pin.sym} 1280 -850 0 0 {name=l44 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1380 -850 0 0 {name=Mtail10 l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1400 -820 0 0 {name=l45 lab=source}
C {lab_pin.sym} 1360 -850 0 0 {name=l46 lab=gate_ln}
C {lab_pin.sym} 1400 -880 0 0 {name=l47 lab=vdd}
C {lab_pin.sym} 1400 -850 0 0 {name=l48 lab=vdd}
T {replica: one tail unit at 200 uA, same geometry for matching} 1550 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1600 -850 0 0 {name=Mrep l=1.5u w=60u ng=6 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1620 -820 0 0 {name=l49 lab=repd}
C {lab_pin.sym} 1580 -850 0 0 {name=l50 lab=gate_rep}
C {lab_pin.sym} 1620 -880 0 0 {name=l51 lab=vdd}
C {lab_pin.sym} 1620 -850 0 0 {name=l52 lab=vdd}
T {source capacitor: 5 pF, 6.5 ohm at 2f0 against about 50 ohm of 1/gm,} 1750 -960 0 0 0.2 0.2 {}
T {shunts the tail noise at twice the carrier} 1750 -940 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1800 -850 0 0 {name=Csrc model=cap_cmim w=57.7e-6 l=57.7e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 1800 -880 0 0 {name=l53 lab=source}
C {lab_pin.sym} 1800 -820 0 0 {name=l54 lab=vdd}
T {peak clamp: three diode-connected pmos each way, wells on vdd.} 1750 -780 0 0 0.2 0.2 {}
T {conducts only above about 1.4 V differential, so it trims the ff_cold swing} 1750 -760 0 0 0.2 0.2 {}
T {at the voltage peaks, where the phase is least sensitive} 1750 -740 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 -650 0 0 {name=Mclamppn1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1820 -620 0 0 {name=l55 lab=clamp_pn1}
C {lab_pin.sym} 1780 -650 0 0 {name=l56 lab=clamp_pn1}
C {lab_pin.sym} 1820 -680 0 0 {name=l57 lab=tankp}
C {lab_pin.sym} 1820 -650 0 0 {name=l58 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1920 -650 0 0 {name=Mclamppn2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 1940 -620 0 0 {name=l59 lab=clamp_pn2}
C {lab_pin.sym} 1900 -650 0 0 {name=l60 lab=clamp_pn2}
C {lab_pin.sym} 1940 -680 0 0 {name=l61 lab=clamp_pn1}
C {lab_pin.sym} 1940 -650 0 0 {name=l62 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 -650 0 0 {name=Mclamppn3 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2060 -620 0 0 {name=l63 lab=tankn}
C {lab_pin.sym} 2020 -650 0 0 {name=l64 lab=tankn}
C {lab_pin.sym} 2060 -680 0 0 {name=l65 lab=clamp_pn2}
C {lab_pin.sym} 2060 -650 0 0 {name=l66 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2160 -650 0 0 {name=Mclampnp1 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2180 -620 0 0 {name=l67 lab=clamp_np1}
C {lab_pin.sym} 2140 -650 0 0 {name=l68 lab=clamp_np1}
C {lab_pin.sym} 2180 -680 0 0 {name=l69 lab=tankn}
C {lab_pin.sym} 2180 -650 0 0 {name=l70 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 -650 0 0 {name=Mclampnp2 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2300 -620 0 0 {name=l71 lab=clamp_np2}
C {lab_pin.sym} 2260 -650 0 0 {name=l72 lab=clamp_np2}
C {lab_pin.sym} 2300 -680 0 0 {name=l73 lab=clamp_np1}
C {lab_pin.sym} 2300 -650 0 0 {name=l74 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 -650 0 0 {name=Mclampnp3 l=0.13u w=60u ng=30 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 2420 -620 0 0 {name=l75 lab=tankp}
C {lab_pin.sym} 2380 -650 0 0 {name=l76 lab=tankp}
C {lab_pin.sym} 2420 -680 0 0 {name=l77 lab=clamp_np2}
C {lab_pin.sym} 2420 -650 0 0 {name=l78 lab=vdd}
T {varactors: L 0.25u for a q well above the coil, 2 um fingers} -200 -600 0 0 0.2 0.2 {}
T {wells and diffusions on vtune, gates ac coupled through 2.4 pF} -200 -580 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -100 -480 0 0 {name=Mvarp l=0.25u w=228u ng=114 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -80 -450 0 0 {name=l79 lab=vtune}
C {lab_pin.sym} -120 -480 0 0 {name=l80 lab=vargp}
C {lab_pin.sym} -80 -510 0 0 {name=l81 lab=vtune}
C {lab_pin.sym} -80 -480 0 0 {name=l82 lab=vtune}
C {sg13g2_pr/sg13_lv_pmos.sym} 100 -480 0 0 {name=Mvarn l=0.25u w=228u ng=114 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 120 -450 0 0 {name=l83 lab=vtune}
C {lab_pin.sym} 80 -480 0 0 {name=l84 lab=vargn}
C {lab_pin.sym} 120 -510 0 0 {name=l85 lab=vtune}
C {lab_pin.sym} 120 -480 0 0 {name=l86 lab=vtune}
C {sg13g2_pr/cap_cmim.sym} -60 -380 0 0 {name=Ccplp model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 -410 0 0 {name=l87 lab=tankp}
C {lab_pin.sym} -60 -350 0 0 {name=l88 lab=vargp}
C {sg13g2_pr/cap_cmim.sym} 140 -380 0 0 {name=Ccpln model=cap_cmim w=40e-6 l=40e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 140 -410 0 0 {name=l89 lab=tankn}
C {lab_pin.sym} 140 -350 0 0 {name=l90 lab=vargn}
T {gate bias: 1.3 Mohm rhigh at 1020 ohm/sq on a 3 pF gate node, 6 nV/rtHz a side at 1 MHz} 0 -300 0 0 0.2 0.2 {}
T {the 40 kohm and the tap capacitor keep the swing off the settle switch diffusions} 0 -280 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 0 -380 0 0 {name=Rgatep w=0.5e-6 l=18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -410 0 0 {name=l91 lab=vargp}
C {lab_pin.sym} 0 -350 0 0 {name=l92 lab=tapp}
C {sg13g2_pr/rhigh.sym} 200 -380 0 0 {name=Rgaten w=0.5e-6 l=18e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 200 -410 0 0 {name=l93 lab=vargn}
C {lab_pin.sym} 200 -350 0 0 {name=l94 lab=tapn}
C {sg13g2_pr/rhigh.sym} 260 -380 0 0 {name=Rbiasp w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 260 -410 0 0 {name=l95 lab=tapp}
C {lab_pin.sym} 260 -350 0 0 {name=l96 lab=varbias}
C {sg13g2_pr/rhigh.sym} 320 -380 0 0 {name=Rbiasn w=0.5e-6 l=600e-6 model=rhigh body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 320 -410 0 0 {name=l97 lab=tapn}
C {lab_pin.sym} 320 -350 0 0 {name=l98 lab=varbias}
C {sg13g2_pr/cap_cmim.sym} 380 -380 0 0 {name=Ctapp model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 380 -410 0 0 {name=l99 lab=tapp}
C {lab_pin.sym} 380 -350 0 0 {name=l100 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 440 -380 0 0 {name=Ctapn model=cap_cmim w=6e-6 l=6e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 440 -410 0 0 {name=l101 lab=tapn}
C {lab_pin.sym} 440 -350 0 0 {name=l102 lab=vss}
T {settle shorts the megohm resistors so the gates follow the swing at start-up} 500 -420 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 -380 0 0 {name=Msettlep l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 540 -410 0 0 {name=l103 lab=tapp}
C {lab_pin.sym} 500 -380 0 0 {name=l104 lab=settle}
C {lab_pin.sym} 540 -350 0 0 {name=l105 lab=varbias}
C {lab_pin.sym} 540 -380 0 0 {name=l106 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -380 0 0 {name=Msettlen l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 660 -410 0 0 {name=l107 lab=tapn}
C {lab_pin.sym} 620 -380 0 0 {name=l108 lab=settle}
C {lab_pin.sym} 660 -350 0 0 {name=l109 lab=varbias}
C {lab_pin.sym} 660 -380 0 0 {name=l110 lab=vss}
T {bank units: 78 fF, one code is under 2 % at the top of the low-noise range} -200 -200 0 0 0.2 0.2 {}
T {switches: 108u a unit, three times the on-unit q of the first cut, for the low-power loop gain} -200 -180 0 0 0.2 0.2 {}
T {plate resistors: 40 kohm, a light load on the tank} -200 -160 0 0 0.2 0.2 {}
T {bit inverters run from plate, so an off bit holds its plates at plate} -200 -140 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 -120 0 0 {name=Cb0p1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 -150 0 0 {name=l121 lab=tankp}
C {lab_pin.sym} 100 -90 0 0 {name=l122 lab=bot0p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 0 0 0 {name=Msw0p l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 -30 0 0 {name=l123 lab=bot0p}
C {lab_pin.sym} 230 0 0 0 {name=l124 lab=band0}
C {lab_pin.sym} 270 30 0 0 {name=l125 lab=vss}
C {lab_pin.sym} 270 0 0 0 {name=l126 lab=vss}
C {sg13g2_pr/rppd.sym} 160 0 0 0 {name=Rpl0p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 -30 0 0 {name=l127 lab=bot0p}
C {lab_pin.sym} 160 30 0 0 {name=l128 lab=hold0}
C {sg13g2_pr/cap_cmim.sym} 700 -120 0 0 {name=Cb0n1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 -150 0 0 {name=l129 lab=tankn}
C {lab_pin.sym} 700 -90 0 0 {name=l130 lab=bot0n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 0 0 0 {name=Msw0n l=0.13u w=108u ng=54 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 -30 0 0 {name=l131 lab=bot0n}
C {lab_pin.sym} 530 0 0 0 {name=l132 lab=band0}
C {lab_pin.sym} 570 30 0 0 {name=l133 lab=vss}
C {lab_pin.sym} 570 0 0 0 {name=l134 lab=vss}
C {sg13g2_pr/rppd.sym} 640 0 0 0 {name=Rpl0n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 -30 0 0 {name=l135 lab=bot0n}
C {lab_pin.sym} 640 30 0 0 {name=l136 lab=hold0}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -40 0 0 {name=Minvp0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 -10 0 0 {name=l137 lab=hold0}
C {lab_pin.sym} 380 -40 0 0 {name=l138 lab=band0}
C {lab_pin.sym} 420 -70 0 0 {name=l139 lab=plate}
C {lab_pin.sym} 420 -40 0 0 {name=l140 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 60 0 0 {name=Minvn0 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 30 0 0 {name=l141 lab=hold0}
C {lab_pin.sym} 380 60 0 0 {name=l142 lab=band0}
C {lab_pin.sym} 420 90 0 0 {name=l143 lab=vss}
C {lab_pin.sym} 420 60 0 0 {name=l144 lab=vss}
T {bit 0 inverter, minimum size, carries only leakage} 460 -60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 240 0 0 {name=Cb1p1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 210 0 0 {name=l145 lab=tankp}
C {lab_pin.sym} 100 270 0 0 {name=l146 lab=bot1p}
C {sg13g2_pr/cap_cmim.sym} 20 240 0 0 {name=Cb1p2 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 210 0 0 {name=l147 lab=tankp}
C {lab_pin.sym} 20 270 0 0 {name=l148 lab=bot1p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 360 0 0 {name=Msw1p l=0.13u w=216u ng=108 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 330 0 0 {name=l149 lab=bot1p}
C {lab_pin.sym} 230 360 0 0 {name=l150 lab=band1}
C {lab_pin.sym} 270 390 0 0 {name=l151 lab=vss}
C {lab_pin.sym} 270 360 0 0 {name=l152 lab=vss}
C {sg13g2_pr/rppd.sym} 160 360 0 0 {name=Rpl1p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 330 0 0 {name=l153 lab=bot1p}
C {lab_pin.sym} 160 390 0 0 {name=l154 lab=hold1}
C {sg13g2_pr/cap_cmim.sym} 700 240 0 0 {name=Cb1n1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 210 0 0 {name=l155 lab=tankn}
C {lab_pin.sym} 700 270 0 0 {name=l156 lab=bot1n}
C {sg13g2_pr/cap_cmim.sym} 780 240 0 0 {name=Cb1n2 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 210 0 0 {name=l157 lab=tankn}
C {lab_pin.sym} 780 270 0 0 {name=l158 lab=bot1n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 360 0 0 {name=Msw1n l=0.13u w=216u ng=108 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 330 0 0 {name=l159 lab=bot1n}
C {lab_pin.sym} 530 360 0 0 {name=l160 lab=band1}
C {lab_pin.sym} 570 390 0 0 {name=l161 lab=vss}
C {lab_pin.sym} 570 360 0 0 {name=l162 lab=vss}
C {sg13g2_pr/rppd.sym} 640 360 0 0 {name=Rpl1n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 330 0 0 {name=l163 lab=bot1n}
C {lab_pin.sym} 640 390 0 0 {name=l164 lab=hold1}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 320 0 0 {name=Minvp1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 350 0 0 {name=l165 lab=hold1}
C {lab_pin.sym} 380 320 0 0 {name=l166 lab=band1}
C {lab_pin.sym} 420 290 0 0 {name=l167 lab=plate}
C {lab_pin.sym} 420 320 0 0 {name=l168 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 420 0 0 {name=Minvn1 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 390 0 0 {name=l169 lab=hold1}
C {lab_pin.sym} 380 420 0 0 {name=l170 lab=band1}
C {lab_pin.sym} 420 450 0 0 {name=l171 lab=vss}
C {lab_pin.sym} 420 420 0 0 {name=l172 lab=vss}
T {bit 1 inverter, minimum size, carries only leakage} 460 300 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 100 600 0 0 {name=Cb2p1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 100 570 0 0 {name=l173 lab=tankp}
C {lab_pin.sym} 100 630 0 0 {name=l174 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} 20 600 0 0 {name=Cb2p2 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 20 570 0 0 {name=l175 lab=tankp}
C {lab_pin.sym} 20 630 0 0 {name=l176 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} -60 600 0 0 {name=Cb2p3 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -60 570 0 0 {name=l177 lab=tankp}
C {lab_pin.sym} -60 630 0 0 {name=l178 lab=bot2p}
C {sg13g2_pr/cap_cmim.sym} -140 600 0 0 {name=Cb2p4 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} -140 570 0 0 {name=l179 lab=tankp}
C {lab_pin.sym} -140 630 0 0 {name=l180 lab=bot2p}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 720 0 0 {name=Msw2p l=0.13u w=432u ng=216 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 270 690 0 0 {name=l181 lab=bot2p}
C {lab_pin.sym} 230 720 0 0 {name=l182 lab=band2}
C {lab_pin.sym} 270 750 0 0 {name=l183 lab=vss}
C {lab_pin.sym} 270 720 0 0 {name=l184 lab=vss}
C {sg13g2_pr/rppd.sym} 160 720 0 0 {name=Rpl2p w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 160 690 0 0 {name=l185 lab=bot2p}
C {lab_pin.sym} 160 750 0 0 {name=l186 lab=hold2}
C {sg13g2_pr/cap_cmim.sym} 700 600 0 0 {name=Cb2n1 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 700 570 0 0 {name=l187 lab=tankn}
C {lab_pin.sym} 700 630 0 0 {name=l188 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 780 600 0 0 {name=Cb2n2 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 780 570 0 0 {name=l189 lab=tankn}
C {lab_pin.sym} 780 630 0 0 {name=l190 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 860 600 0 0 {name=Cb2n3 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 860 570 0 0 {name=l191 lab=tankn}
C {lab_pin.sym} 860 630 0 0 {name=l192 lab=bot2n}
C {sg13g2_pr/cap_cmim.sym} 940 600 0 0 {name=Cb2n4 model=cap_cmim w=7.2e-6 l=7.2e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 940 570 0 0 {name=l193 lab=tankn}
C {lab_pin.sym} 940 630 0 0 {name=l194 lab=bot2n}
C {sg13g2_pr/sg13_lv_nmos.sym} 550 720 0 0 {name=Msw2n l=0.13u w=432u ng=216 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 570 690 0 0 {name=l195 lab=bot2n}
C {lab_pin.sym} 530 720 0 0 {name=l196 lab=band2}
C {lab_pin.sym} 570 750 0 0 {name=l197 lab=vss}
C {lab_pin.sym} 570 720 0 0 {name=l198 lab=vss}
C {sg13g2_pr/rppd.sym} 640 720 0 0 {name=Rpl2n w=0.5e-6 l=76e-6 model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 640 690 0 0 {name=l199 lab=bot2n}
C {lab_pin.sym} 640 750 0 0 {name=l200 lab=hold2}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 680 0 0 {name=Minvp2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} 420 710 0 0 {name=l201 lab=hold2}
C {lab_pin.sym} 380 680 0 0 {name=l202 lab=band2}
C {lab_pin.sym} 420 650 0 0 {name=l203 lab=plate}
C {lab_pin.sym} 420 680 0 0 {name=l204 lab=plate}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 780 0 0 {name=Minvn2 l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 750 0 0 {name=l205 lab=hold2}
C {lab_pin.sym} 380 780 0 0 {name=l206 lab=band2}
C {lab_pin.sym} 420 810 0 0 {name=l207 lab=vss}
C {lab_pin.sym} 420 780 0 0 {name=l208 lab=vss}
T {bit 2 inverter, minimum size, carries only leakage} 460 660 0 0 0.2 0.2 {}
T {fixed: 122 fF a node centres code 4 at Vtune 0.6 V on the channels, extracted} 300 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 350 -480 0 0 {name=Cfixp model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 350 -510 0 0 {name=l211 lab=tankp}
C {lab_pin.sym} 350 -450 0 0 {name=l212 lab=vss}
C {sg13g2_pr/cap_cmim.sym} 500 -480 0 0 {name=Cfixn model=cap_cmim w=9e-6 l=9e-6 m=1 spiceprefix=X}
C {lab_pin.sym} 500 -510 0 0 {name=l213 lab=tankn}
C {lab_pin.sym} 500 -450 0 0 {name=l214 lab=vss}
