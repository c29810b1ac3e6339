v {xschem version=3.4.8RC file_version=1.3}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -120 -20 120 -20 {}
L 4 -120 320 120 320 {}
L 4 -120 -20 -120 320 {}
L 4 120 -20 120 320 {}
L 4 -140 0 -120 0 {}
B 5 -142.5 -2.5 -137.5 2.5 {name=vdd dir=inout}
T {vdd} -115 -6 0 0 0.2 0.2 {}
L 4 -140 20 -120 20 {}
B 5 -142.5 17.5 -137.5 22.5 {name=vss dir=inout}
T {vss} -115 14 0 0 0.2 0.2 {}
L 4 -140 40 -120 40 {}
B 5 -142.5 37.5 -137.5 42.5 {name=iref dir=in}
T {iref} -115 34 0 0 0.2 0.2 {}
L 4 -140 60 -120 60 {}
B 5 -142.5 57.5 -137.5 62.5 {name=en dir=in}
T {en} -115 54 0 0 0.2 0.2 {}
L 4 -140 80 -120 80 {}
B 5 -142.5 77.5 -137.5 82.5 {name=range dir=in}
T {range} -115 74 0 0 0.2 0.2 {}
L 4 120 100 140 100 {}
B 5 137.5 97.5 142.5 102.5 {name=gate_lp dir=out}
T {gate_lp} 115 94 0 1 0.2 0.2 {}
L 4 120 120 140 120 {}
B 5 137.5 117.5 142.5 122.5 {name=gate_ln dir=out}
T {gate_ln} 115 114 0 1 0.2 0.2 {}
L 4 -140 140 -120 140 {}
B 5 -142.5 137.5 -137.5 142.5 {name=source dir=in}
T {source} -115 134 0 0 0.2 0.2 {}
L 4 -140 160 -120 160 {}
B 5 -142.5 157.5 -137.5 162.5 {name=repd dir=inout}
T {repd} -115 154 0 0 0.2 0.2 {}
L 4 120 180 140 180 {}
B 5 137.5 177.5 142.5 182.5 {name=nbias dir=out}
T {nbias} 115 174 0 1 0.2 0.2 {}
L 4 120 200 140 200 {}
B 5 137.5 197.5 142.5 202.5 {name=plate dir=out}
T {plate} 115 194 0 1 0.2 0.2 {}
T {@symname} -50 330 0 0 0.3 0.3 {}
T {@name} 125 -40 0 0 0.2 0.2 {}
L 4 120 220 140 220 {}
B 5 137.5 217.5 142.5 222.5 {name=gate_rep dir=out}
T {gate_rep} 115 214 0 1 0.2 0.2 {}
L 4 120 240 140 240 {}
B 5 137.5 237.5 142.5 242.5 {name=varbias dir=out}
T {varbias} 115 234 0 1 0.2 0.2 {}
L 4 120 260 140 260 {}
B 5 137.5 257.5 142.5 262.5 {name=settle dir=out}
T {settle} 115 254 0 1 0.2 0.2 {}
L 4 120 280 140 280 {}
B 5 137.5 277.5 142.5 282.5 {name=obias_n dir=out}
T {obias_n} 115 274 0 1 0.2 0.2 {}
L 4 120 300 140 300 {}
B 5 137.5 297.5 142.5 302.5 {name=source_filt dir=out}
T {source_filt} 115 294 0 1 0.2 0.2 {}
