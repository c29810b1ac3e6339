* the hookup of harness.inc around the fitted model, which the deck defines as the subcircuit vco

.include drive.inc

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u
