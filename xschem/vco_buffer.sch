v {xschem version=3.4.8RC file_version=1.3}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -1800 -900 0 0 {name=p1 lab=vdd}
C {iopin.sym} -1800 -880 0 0 {name=p2 lab=vss}
C {ipin.sym} -1800 -860 0 0 {name=p3 lab=tankp}
C {ipin.sym} -1800 -840 0 0 {name=p4 lab=tankn}
C {ipin.sym} -1800 -820 0 0 {name=p5 lab=nbias}
C {ipin.sym} -1800 -800 0 0 {name=p6 lab=en}
C {opin.sym} -1800 -780 0 0 {name=p7 lab=outp}
C {opin.sym} -1800 -760 0 0 {name=p8 lab=outn}
C {sg13g2_pr/cap_cmim.sym} -900 -700 0 0 {name=Ccp model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} -900 -730 0 1 {name=l1 sig_type=std_logic lab=gp}
C {lab_pin.sym} -900 -670 0 1 {name=l2 sig_type=std_logic lab=tankp}
T {300 fF keeps 0.95 of the tank swing on the gate.
Bottom plate (MINUS) on the tank side keeps
its parasitic off the gate.} -870 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 900 -700 0 0 {name=Ccn model=cap_cmim w=14.1u l=14.1u m=1 spiceprefix=X}
C {lab_pin.sym} 900 -730 0 1 {name=l3 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 -670 0 1 {name=l4 sig_type=std_logic lab=tankn}
T {same as Ccp} 930 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} -900 -450 0 0 {name=Rgp w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} -900 -480 0 1 {name=l5 sig_type=std_logic lab=gbias}
C {lab_pin.sym} -900 -420 0 1 {name=l6 sig_type=std_logic lab=gp}
T {21 kohm. With the coupling capacitor
the high-pass corner is about 25 MHz.} -870 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 900 -450 0 0 {name=Rgn w=0.5u l=40u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 900 -480 0 1 {name=l7 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 900 -420 0 1 {name=l8 sig_type=std_logic lab=gn}
T {same as Rgp} 930 -460 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -900 0 0 {name=Rtop w=0.5u l=10.9u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -930 0 1 {name=l9 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 0 -870 0 1 {name=l10 sig_type=std_logic lab=gbias}
T {5.7 kohm over 51.5 kohm puts gbias at 0.9 vdd,
so the gate stays under 1.65 V to bulk with
0.45 V peak at ff_cold (1.32 V).} 30 -910 0 0 0.2 0.2 {}
C {sg13g2_pr/rppd.sym} 0 -700 0 0 {name=Rbot w=0.5u l=100u model=rppd body=vss spiceprefix=X b=0 m=1}
C {lab_pin.sym} 0 -730 0 1 {name=l11 sig_type=std_logic lab=gbias}
C {lab_pin.sym} 0 -670 0 1 {name=l12 sig_type=std_logic lab=dbot}
T {the divider draws about 21 uA} 30 -710 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -20 -520 0 0 {name=Mdiv l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 0 -550 0 1 {name=l13 sig_type=std_logic lab=dbot}
C {lab_pin.sym} -40 -520 0 0 {name=l14 sig_type=std_logic lab=en}
C {lab_pin.sym} 0 -490 0 1 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 0 -520 0 1 {name=l16 sig_type=std_logic lab=vss}
T {opens the divider with en low,
so the disabled cell draws under 1 uA} 80 -540 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -920 -200 0 0 {name=Mfp l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -900 -230 0 1 {name=l17 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -940 -200 0 0 {name=l18 sig_type=std_logic lab=gp}
C {lab_pin.sym} -900 -170 0 1 {name=l19 sig_type=std_logic lab=outp}
C {lab_pin.sym} -900 -200 0 1 {name=l20 sig_type=std_logic lab=vss}
T {gain 0.71 at ss_hot into the 50 fF load.
The bulk on vss (gmb about 0.1 gm) limits the gain.
A wider device adds input capacitance
for no gain.} -820 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 880 -200 0 0 {name=Mfn l=0.13u w=24u ng=12 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 900 -230 0 1 {name=l21 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 860 -200 0 0 {name=l22 sig_type=std_logic lab=gn}
C {lab_pin.sym} 900 -170 0 1 {name=l23 sig_type=std_logic lab=outn}
C {lab_pin.sym} 900 -200 0 1 {name=l24 sig_type=std_logic lab=vss}
T {same as Mfp} 980 -220 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1400 100 0 0 {name=Msp l=1u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1380 70 0 1 {name=l25 sig_type=std_logic lab=outp}
C {lab_pin.sym} -1420 100 0 0 {name=l26 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -1380 130 0 1 {name=l27 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1380 100 0 1 {name=l28 sig_type=std_logic lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 100 0 0 {name=Msn l=1u w=42u ng=6 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} 420 70 0 1 {name=l29 sig_type=std_logic lab=outn}
C {lab_pin.sym} 380 100 0 0 {name=l30 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 420 130 0 1 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 100 0 1 {name=l32 sig_type=std_logic lab=vss}
T {six 7u/1u fingers mirror the 16u/4u reference diode at about 50 uA each,
a short length to keep the output capacitance low. 300 uA a side sets the
follower gm and the falling slope into the load. One device a side, because
the sinks need no mismatch draw of their own.} -1400 170 0 0 0.2 0.2 {}
T {same as Msp} 400 170 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -1300 450 0 0 {name=Minvp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -1280 480 0 1 {name=l73 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1320 450 0 0 {name=l74 sig_type=std_logic lab=en}
C {lab_pin.sym} -1280 420 0 1 {name=l75 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -1280 450 0 1 {name=l76 sig_type=std_logic lab=vdd}
T {local inverter of en} -1200 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -1300 620 0 0 {name=Minvn l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -1280 590 0 1 {name=l77 sig_type=std_logic lab=enb}
C {lab_pin.sym} -1320 620 0 0 {name=l78 sig_type=std_logic lab=en}
C {lab_pin.sym} -1280 650 0 1 {name=l79 sig_type=std_logic lab=vss}
C {lab_pin.sym} -1280 620 0 1 {name=l80 sig_type=std_logic lab=vss}
T {minimum size, drives two gates} -1200 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -700 450 0 0 {name=Mpassn l=0.13u w=1u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -680 420 0 1 {name=l81 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -720 450 0 0 {name=l82 sig_type=std_logic lab=en}
C {lab_pin.sym} -680 480 0 1 {name=l83 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -680 450 0 1 {name=l84 sig_type=std_logic lab=vss}
T {full pass gate, because nbias leaves
little nMOS overdrive at 1.08 V} -600 430 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} -700 620 0 0 {name=Mpassp l=0.13u w=1u ng=1 m=1 model=sg13_lv_pmos spiceprefix=X}
C {lab_pin.sym} -680 650 0 1 {name=l85 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -720 620 0 0 {name=l86 sig_type=std_logic lab=enb}
C {lab_pin.sym} -680 590 0 1 {name=l87 sig_type=std_logic lab=nbias}
C {lab_pin.sym} -680 620 0 1 {name=l88 sig_type=std_logic lab=vdd}
T {pMOS half of the pass gate} -600 600 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} -100 530 0 0 {name=Moff l=0.13u w=0.5u ng=1 m=1 model=sg13_lv_nmos spiceprefix=X}
C {lab_pin.sym} -80 500 0 1 {name=l89 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} -120 530 0 0 {name=l90 sig_type=std_logic lab=enb}
C {lab_pin.sym} -80 560 0 1 {name=l91 sig_type=std_logic lab=vss}
C {lab_pin.sym} -80 530 0 1 {name=l92 sig_type=std_logic lab=vss}
T {holds the sinks off
with en low} 0 510 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 480 0 0 {name=Cwtp model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 400 450 0 1 {name=l93 sig_type=std_logic lab=tankp}
C {lab_pin.sym} 400 510 0 1 {name=l94 sig_type=std_logic lab=vss}
T {route from the tank} 430 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 480 0 0 {name=Cwtn model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 600 450 0 1 {name=l95 sig_type=std_logic lab=tankn}
C {lab_pin.sym} 600 510 0 1 {name=l96 sig_type=std_logic lab=vss}
T {same as Cwtp} 630 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 800 480 0 0 {name=Cwsg model=cparasitic C=5f spiceprefix=X}
C {lab_pin.sym} 800 450 0 1 {name=l97 sig_type=std_logic lab=sinkg}
C {lab_pin.sym} 800 510 0 1 {name=l98 sig_type=std_logic lab=vss}
T {sink gate line
across both sides} 830 470 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 400 680 0 0 {name=Cwop model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 400 650 0 1 {name=l99 sig_type=std_logic lab=outp}
C {lab_pin.sym} 400 710 0 1 {name=l100 sig_type=std_logic lab=vss}
T {route to the divider input} 430 670 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cpara.sym} 600 680 0 0 {name=Cwon model=cparasitic C=10f spiceprefix=X}
C {lab_pin.sym} 600 650 0 1 {name=l101 sig_type=std_logic lab=outn}
C {lab_pin.sym} 600 710 0 1 {name=l102 sig_type=std_logic lab=vss}
T {same as Cwop} 630 670 0 0 0.2 0.2 {}
