* lumped differential coil, centre tap to ground, outside the drawn core
* 5.2 nH between tankp and tankn, Q 12 at 2.44 GHz and 27 C (series 6.64 ohm), aluminium top metal tc1

.subckt coil tankp tankn ct
.param lhalf=2.6n rhalf=3.3206 tcu=3.9e-3

l1 tankp wp {lhalf}
r1 wp ct {rhalf} tc1={tcu}
l2 tankn wn {lhalf}
r2 wn ct {rhalf} tc1={tcu}

* pad and winding capacitance a side
c1 tankp ct 50f
c2 tankn ct 50f
.ends coil
