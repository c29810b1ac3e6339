* the hookup for runs from the DC point, which measure the settled oscillation and not its start

.include hookup.inc

* kick: 4 fC between the tank nodes at t = 0, about 5 mV of swing, so the oscillation is full
* within 20 ns at every corner; a random seed would put a time-step breakpoint every 100 ps,
* which costs a fifth of the run's time steps
ikick xvco.tankn xvco.tankp dc 0 pulse(0 20u 0 50p 50p 150p 1)

* opens the settling window at t = 0, since at the DC point it is closed; closing charges from
* k vdd towards the settle inverter's trip near 0.47 vdd, and settle then falls, so the window
* shuts by about 30 ns at typical, 50 ns at ss_cold and ss_hot and before 20 ns at ff_cold, and
* the tail gates hold within 0.05 mV from 55 ns at every corner; records start at 60 ns
.ic v(xvco.xbias.closing)={0.40*vdd}
