.subckt vco_core vdd vss tankp tankn
X5 tankp tankn vdd vdd sg13_lv_pmos w=1u l=1u
.ends vco_core
