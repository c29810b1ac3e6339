* vco_core extracted by Magic, fingers merged and tank wiring added by tcl/extracted.tcl
.subckt cell vdd vss tankp tankn bias
X0 tankp__wire1 tankn__wire0 source vdd sg13_lv_pmos w=1e-05 l=0.13u ng=2 ad=5e-12 as=5e-12 pd=1.4e-05 ps=1.4e-05 pre_layout=0
X3 bias source vss rhigh l=5e-05 w=0.5u
X5 tankp__wire2 bottom cap_cmim l=7.2u w=7.2u
Rwire0 tankn tankn__wire0 2
Rwire1 tankp tankp__wire1 0.5
Rwire2 tankp tankp__wire2 0.25
Cw0 tankp tankn 2e-15
Rfloat0 loose 0 1e15
.ends cell
