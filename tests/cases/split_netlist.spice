* pair, tail and a bias resistor on the common source node
.subckt vco_core vdd vss tankp tankn gate_lp gate_ln source
X5 tankp__wire1 tankn__wire0 source source sg13_lv_pmos w=0.00022 l=0.13u ng=44
X23 source tankp__wire3 tankn__wire2 source sg13_lv_pmos w=0.00022 l=0.13u ng=44
X8 vdd gate_lp source vdd sg13_lv_pmos w=0.00024 l=1.5u ng=24
X160 source gate_ln vdd vdd sg13_lv_pmos
+ w=0.00036 l=1.5u ng=36
X45 source vdd cap_cmim l=57.7u w=57.7u
Cw589 source tankn 5.95408e-14
.ends vco_core
.subckt vco_bias vdd vss source gate_lp
XR2 source source_filt vss rppd w=0.5u l=97u m=1 b=0
XM1 gate_lp gate_lp vdd vdd sg13_lv_pmos w=1u l=1u
.ends vco_bias
.subckt vco_buffer vdd vss tankp tankn source
XM9 vdd tankp source vss sg13_lv_nmos w=1u l=1u
.ends vco_buffer
