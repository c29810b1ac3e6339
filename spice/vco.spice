* 2.4 GHz LC VCO, top level

.subckt vco vdd vss vtune band0 band1 band2 range en iref outp outn
xcore vdd vss tankp tankn vtune band0 band1 band2 gate_lp gate_ln source repd plate gate_rep varbias settle vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate gate_rep varbias settle obias_n source_filt vco_bias
xota vdd vss obias_n repd source_filt gate_rep vco_ota
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn vss coil
.ends vco
