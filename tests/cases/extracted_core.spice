* a drawn cell as Magic writes it: two fingers of one device in both orientations, a two-segment
* resistor, a shorted dummy, coupling of several sizes and a capacitor on the tank
.subckt cell vdd vss tankp tankn bias
X0 tankp tankn source vdd sg13_lv_pmos ad=1p pd=4u as=2p ps=6u w=5u l=0.13u pre_layout=0
X1 source tankn tankp vdd sg13_lv_pmos ad=3p pd=8u as=4p ps=10u w=5u l=0.13u pre_layout=0
X2 vdd vdd vdd vdd sg13_lv_pmos ad=1p pd=4u as=1p ps=4u w=2u l=0.13u pre_layout=0
X3 bias middle vss rhigh l=30u w=0.5u
X4 middle source vss rhigh l=20u w=0.5u
X5 tankp bottom cap_cmim l=7.2u w=7.2u
Cw0 tankp tankn 2e-15
Cw1 middle vss 5e-15
Cw2 tankn vss 0.05f
Rfloat0 loose 0 1e15
.ends cell
