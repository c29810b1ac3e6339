* the VCO with its drivers and divider loads

.include ../spice/vco.spice
.include ../spice/coil.spice
.include drive.inc

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u
