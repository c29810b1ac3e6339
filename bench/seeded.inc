* the hookup for runs from enable: the start grows from a seed as large as the tank's own noise

.include hookup.inc

* seed: a gaussian current between the tank nodes, held 100 ps at a time, so its density near the
* carrier, 2 iseed^2 100 ps, is the tank's own noise current 4kT/Rp (Rp about 900 ohm at typical)
.param iseed=0.3u
iseed xvco.tankp xvco.tankn dc 0 trrandom(2 100p 0 {iseed} 0)
