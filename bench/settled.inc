* one run from the DC point, recorded once the settling window has closed: the carrier, the core
* current through the coil's centre tap, the supply current and the slow nodes that must hold still

.control
set wr_singlescale
set wr_vecnames
save outp outn vdd xvco.tankp xvco.tankn i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2) i(vsupply)
save xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn
tran 2p 72n 60n 10p
let vout = v(outp) - v(outn)
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
let supply = -i(vsupply) * v(vdd)
wrdata settled.txt vout core supply v(xvco.gate_lp) v(xvco.gate_ln) v(xvco.xcore.vargp) v(xvco.xcore.vargn)
.endc
