* the Verilog-A model in place of the transistor-level vco; load build/model/vco.osdi first
* (osdi build/model/vco.osdi in .spiceinit); parameters left out take the typical corner's fit

.subckt vco vdd vss vtune band0 band1 band2 range en iref outp outn
nmodel vdd vss vtune band0 band1 band2 range en iref outp outn vco_model
.model vco_model vco
.ends vco
