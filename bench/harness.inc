* the VCO with its drivers, divider loads and tank seed

.include ../spice/vco.spice
.include ../spice/coil.spice
.include drive.inc

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

* seed: 1 uA rms every 10 ps between the tank nodes, near the tank's own thermal noise current
.param iseed=1u
iseed xvco.tankp xvco.tankn dc 0 trrandom(2 10p 0 {iseed} 0)
