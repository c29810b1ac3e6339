**.subckt cell vdd vss tankp tankn bias
XMpair tankp tankn source vdd sg13_lv_pmos w=10u l=0.13u ng=2 m=1
XRbias bias source vss rhigh w=0.5e-6 l=50e-6 m=1 b=0
XCbank tankp bottom cap_cmim w=7.2e-6 l=7.2e-6 m=1
**.ends
.end
