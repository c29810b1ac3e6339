* the run from the DC point to 72 ns at a time step of at most $maxstep: at 36 ns it stops, each
* varactor-gate hold moves to varbias plus the path's resistance times the gate's mean current
* from 26 to 36 ns, and the run goes on; Mvarp and Mvarn are the varactors of vco_core, by their schematic names in the drawn core too
save xvco.gate_lp xvco.gate_ln xvco.gate_rep xvco.xcore.vargp xvco.xcore.vargn xvco.varbias
save @n.xvco.xcore.xmvarp.nsg13_lv_pmos[ige] @n.xvco.xcore.xmvarn.nsg13_lv_pmos[ige] offsetvar i(vpath)
alter vshiftp dc = 0
alter vshiftn dc = 0
stop when time > 36n
tran 2p 72n 0 $maxstep
let start_window = (time ge 26n) * (time le 36n)
let path = -0.1 / i(vpath)
let running_p = path[0] * mean(@n.xvco.xcore.xmvarp.nsg13_lv_pmos[ige] * start_window) / mean(start_window)
let running_n = path[0] * mean(@n.xvco.xcore.xmvarn.nsg13_lv_pmos[ige] * start_window) / mean(start_window)
let shift_p = running_p - v(offsetvar)[0]
let shift_n = running_n - v(offsetvar)[0]
echo "start running $&running_p $&running_n"
alter vshiftp dc = $&shift_p
alter vshiftn dc = $&shift_n
delete all
resume

* slow nodes against their running values: the tail gates against gate_rep, and the varactor
* gates against varbias plus the path's resistance times their gate current
let tail_lp = v(xvco.gate_lp) - v(xvco.gate_rep)
let tail_ln = v(xvco.gate_ln) - v(xvco.gate_rep)
let varactor_p = v(xvco.xcore.vargp) - v(xvco.varbias) - running_p
let varactor_n = v(xvco.xcore.vargn) - v(xvco.varbias) - running_n
