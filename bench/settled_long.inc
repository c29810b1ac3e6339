* one run from the DC point to 400 ns with the start's holds, except that the tail gates stay held at
* gate_rep plus their offset until 300 ns, so they follow gate_rep and the bias loop settles

.include harness.inc

* the second tail hold takes over as the start's hold lets go at 44 to 50 ns
vholdtail holdtail 0 pwl(0 0 44n 0 50n {held} 300n {held} 306n 0)
bholdtaillp xvco.gate_lp 0 i = v(holdtail) * (v(xvco.gate_lp) - v(xvco.gate_rep) - v(offsetlp)) / 100
bholdtailln xvco.gate_ln 0 i = v(holdtail) * (v(xvco.gate_ln) - v(xvco.gate_rep) - v(offsetln)) / 100

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p
.include start.ctl

* start.ctl stops at 72 ns, so a second run from the DC point goes on to 400 ns; it keeps the
* varactor-gate shift that the first run set, which then holds from the start and not from 36 ns.
* start.ctl's delete all also drops the saves, so they are given again
set gate_p = $&running_p
set gate_n = $&running_n
destroy all
save outp outn i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)
save xvco.gate_lp xvco.gate_ln xvco.gate_rep xvco.xcore.vargp xvco.xcore.vargn xvco.varbias
tran 2p 400n 0 $maxstep

let vout = v(outp) - v(outn)
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
let tail_lp = v(xvco.gate_lp) - v(xvco.gate_rep)
let tail_ln = v(xvco.gate_ln) - v(xvco.gate_rep)
let varactor_p = v(xvco.xcore.vargp) - v(xvco.varbias) - $gate_p
let varactor_n = v(xvco.xcore.vargn) - v(xvco.varbias) - $gate_n
wrdata settled_long.txt vout core tail_lp tail_ln varactor_p varactor_n
.endc
