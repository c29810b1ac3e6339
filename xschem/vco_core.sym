v {xschem version=3.4.8RC file_version=1.3}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
B 4 -80 -20 80 200 {}
T {@symname} -80 -40 0 0 0.25 0.25 {}
T {@name} -80 205 0 0 0.25 0.25 {}
L 7 80 0 100 0 {}
B 5 97.5 -2.5 102.5 2.5 {name=vdd dir=inout}
T {vdd} 75 -6 0 1 0.15 0.15 {}
L 7 80 20 100 20 {}
B 5 97.5 17.5 102.5 22.5 {name=vss dir=inout}
T {vss} 75 14 0 1 0.15 0.15 {}
L 7 80 40 100 40 {}
B 5 97.5 37.5 102.5 42.5 {name=tankp dir=inout}
T {tankp} 75 34 0 1 0.15 0.15 {}
L 7 80 60 100 60 {}
B 5 97.5 57.5 102.5 62.5 {name=tankn dir=inout}
T {tankn} 75 54 0 1 0.15 0.15 {}
L 7 -100 0 -80 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=vtune dir=in}
T {vtune} -75 -6 0 0 0.15 0.15 {}
L 7 -100 20 -80 20 {}
B 5 -102.5 17.5 -97.5 22.5 {name=band0 dir=in}
T {band0} -75 14 0 0 0.15 0.15 {}
L 7 -100 40 -80 40 {}
B 5 -102.5 37.5 -97.5 42.5 {name=band1 dir=in}
T {band1} -75 34 0 0 0.15 0.15 {}
L 7 -100 60 -80 60 {}
B 5 -102.5 57.5 -97.5 62.5 {name=band2 dir=in}
T {band2} -75 54 0 0 0.15 0.15 {}
L 7 -100 80 -80 80 {}
B 5 -102.5 77.5 -97.5 82.5 {name=gate_lp dir=in}
T {gate_lp} -75 74 0 0 0.15 0.15 {}
L 7 -100 100 -80 100 {}
B 5 -102.5 97.5 -97.5 102.5 {name=gate_ln dir=in}
T {gate_ln} -75 94 0 0 0.15 0.15 {}
L 7 80 80 100 80 {}
B 5 97.5 77.5 102.5 82.5 {name=source dir=inout}
T {source} 75 74 0 1 0.15 0.15 {}
L 7 80 100 100 100 {}
B 5 97.5 97.5 102.5 102.5 {name=repd dir=out}
T {repd} 75 94 0 1 0.15 0.15 {}
L 7 -100 120 -80 120 {}
B 5 -102.5 117.5 -97.5 122.5 {name=plate dir=in}
T {plate} -75 114 0 0 0.15 0.15 {}
L 7 -100 140 -80 140 {}
B 5 -102.5 137.5 -97.5 142.5 {name=gate_rep dir=in}
T {gate_rep} -75 134 0 0 0.15 0.15 {}
L 7 -100 160 -80 160 {}
B 5 -102.5 157.5 -97.5 162.5 {name=varbias dir=in}
T {varbias} -75 154 0 0 0.15 0.15 {}
L 7 -100 180 -80 180 {}
B 5 -102.5 177.5 -97.5 182.5 {name=settle dir=in}
T {settle} -75 174 0 0 0.15 0.15 {}
