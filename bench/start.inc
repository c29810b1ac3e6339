* the start of a run from the DC point, for a deck that includes a hookup and sets held

* kick: 4 fC between the tank nodes at t = 0, about 5 mV of swing, so the oscillation is full
* within 20 ns at every corner; a random seed would put a time-step breakpoint every 100 ps,
* which costs a fifth of the run's time steps
ikick xvco.tankn xvco.tankp dc 0 pulse(0 {20u*held} 0 50p 50p 150p 1)

* start: the settling window stays shut, as it is at the DC point and in the running VCO, and bench
* sources hold the slow nodes at their running values while the oscillation grows, then let go
* between 44 and 50 ns; records start at 60 ns. The gates' own paths would take 7 to 25 us.
* hold is 0 at the DC point, so .op, .ac and .noise see none of these sources, and the parameter
* held set to 0 leaves the kick and the holds out of a run
vhold hold 0 pwl(0 0 1p {held} 44n {held} 50n 0)

* offsets at the DC point, kept through the run
eoffsetlp offsetlp_in 0 xvco.gate_lp xvco.gate_rep 1
roffsetlp offsetlp_in offsetlp 1g
coffsetlp offsetlp 0 1
eoffsetln offsetln_in 0 xvco.gate_ln xvco.gate_rep 1
roffsetln offsetln_in offsetln 1g
coffsetln offsetln 0 1
eoffsetvar offsetvar_in 0 xvco.xcore.vargp xvco.varbias 1
roffsetvar offsetvar_in offsetvar 1g
coffsetvar offsetvar 0 1

* tail gates: gate_rep plus the DC point's offset, which is the leakage through the 0.81 Mohm
* filters with the window shut; the current returns to ground, so gate_rep stays the OTA's alone
bholdlp xvco.gate_lp 0 i = v(hold) * (v(xvco.gate_lp) - v(xvco.gate_rep) - v(offsetlp)) / 100
bholdln xvco.gate_ln 0 i = v(hold) * (v(xvco.gate_ln) - v(xvco.gate_rep) - v(offsetln)) / 100

* varactor gates: varbias plus the DC point's offset plus v(shiftp) and v(shiftn), which start.ctl
* sets once the swing is full. The gate is sensed through two 0.8 ns poles, so the hold passes
* 1/144 of its conductance at the carrier and leaves the swing, and with it the rectified gate
* mean, as they run; the current returns to ground, so varbias takes no charge
vshiftp shiftp 0 dc 0
vshiftn shiftn 0 dc 0
esensep sensep_in 0 xvco.xcore.vargp 0 1
rsensep sensep_in sensep_mid 800
csensep sensep_mid 0 1p
esensep2 sensep_mid_in 0 sensep_mid 0 1
rsensep2 sensep_mid_in sensep 800
csensep2 sensep 0 1p
esensen sensen_in 0 xvco.xcore.vargn 0 1
rsensen sensen_in sensen_mid 800
csensen sensen_mid 0 1p
esensen2 sensen_mid_in 0 sensen_mid 0 1
rsensen2 sensen_mid_in sensen 800
csensen2 sensen 0 1p
bholdvp xvco.xcore.vargp 0 i = v(hold) * (v(sensep) - v(xvco.varbias) - v(offsetvar) - v(shiftp)) / 1k
bholdvn xvco.xcore.vargn 0 i = v(hold) * (v(sensen) - v(xvco.varbias) - v(offsetvar) - v(shiftn)) / 1k

* the varactor-gate path's resistance at this corner, 0.1 V / i(vpath), from copies of its two
* resistors in vco_core (18 and 600 um of rhigh), which must follow the layout
vpath path 0 0.1
xpathgate path path_mid 0 rhigh w=0.5u l=18u
xpathbias path_mid 0 0 rhigh w=0.5u l=600u
