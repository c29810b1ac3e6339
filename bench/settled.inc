* one run from the DC point, recorded from 60 ns, after the start's holds have let go: the carrier,
* the core current through the coil's centre tap, the supply current and the slow nodes against
* their running values

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p
save outp outn vdd xvco.tankp xvco.tankn i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2) i(vsupply)
.include start.ctl
let vout = v(outp) - v(outn)
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
let supply = -i(vsupply) * v(vdd)
wrdata settled.txt vout core supply tail_lp tail_ln varactor_p varactor_n
.endc
