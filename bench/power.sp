power: supply power in settled oscillation, both modes, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

.control
save i(vsupply) vdd
tran 2p 200n 150n 5p
let power = -i(vsupply) * v(vdd) * 1e3
meas tran ln_mw avg power from=150n to=200n
destroy all

alterparam rng = 0
reset
save i(vsupply) vdd
tran 2p 200n 150n 5p
let power = -i(vsupply) * v(vdd) * 1e3
meas tran lp_mw avg power from=150n to=200n
.endc
