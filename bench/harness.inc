* the VCO with its drivers, divider loads and tank seed

.include ../spice/vco.spice
.include ../spice/coil.spice
.include drive.inc

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

* seed: a gaussian current between the tank nodes, held 100 ps at a time, so its density near the
* carrier, 2 iseed^2 100 ps, is the tank's own noise current 4kT/Rp (Rp about 900 ohm at typical)
.param iseed=0.3u
iseed xvco.tankp xvco.tankn dc 0 trrandom(2 100p 0 {iseed} 0)

* opens the settling window at t = 0, since at the DC point it is closed; closing charges from
* k vdd with about 180 ns towards the settle inverter's trip near 0.47 vdd, and settle then falls
* over about 30 ns, so the window is shut by about 40 ns at typical and 65 ns at ss_cold, and the
* replica gate has recovered from the closing charge by 80 ns at every corner
.ic v(xvco.xbias.closing)={0.40*vdd}
