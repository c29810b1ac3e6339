core_tank: differential capacitance and conductance of the core alone at 2.44 GHz, band code 4, Vtune 0.6 V, low-noise tail current

.include ../spice/coil.spice
.param vt=0.6 irep=200u

vsupply vdd 0 {vdd}
vvtune vtune 0 {vt}
vband2 band2 0 {vdd}
vplate platesrc 0 {vdd / 2}
rplate platesrc plate 10k
vvarbias varbiassrc 0 {vdd / 6}
rvarbias varbiassrc varbias 10k

* replica as a diode carrying the reference scaled by the unit ratio, every tail unit on its gate
irep bias 0 {irep}
xcore vdd 0 tankp tankn vtune 0 0 band2 bias bias source bias plate bias varbias 0 vco_core

* the coil carries the pair current to ground; a second one alone is subtracted from the admittance
xcoil tankp tankn 0 coil
xalone coilp coiln 0 coil
iprobe tankn tankp dc 0 ac 1
ialone coiln coilp dc 0 ac 1

.control
ac lin 1 2.44g 2.44g
let y = 1 / (v(tankp) - v(tankn)) - 1 / (v(coilp) - v(coiln))
let cap_ff = imag(y) / (2 * pi * 2.44e9) * 1e15
let conductance_us = real(y) * 1e6
print cap_ff conductance_us
.endc
