coil: quality factor of the coil model at 2.44 GHz

.include ../spice/coil.spice

xcoil tankp tankn 0 coil
* 1 A into tankp and out of tankn; the coil's own 50 fF a side is left out of its Q
iprobe tankn tankp dc 0 ac 1

.control
ac lin 1 2.44g 2.44g
let impedance = v(tankp) - v(tankn)
let ccoil = 25f
let admittance = 1 / impedance - j(2 * pi * frequency) * ccoil
let inductive = 1 / admittance
let q = imag(inductive) / real(inductive)
print q
.endc
