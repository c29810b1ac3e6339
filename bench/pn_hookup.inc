* the top-level hookup of vco with an ammeter, vcentre, in the coil's centre tap

.include ../spice/coil.spice
.include drive.inc

xcore vdd vss tankp tankn vtune band0 band1 band2 gate_lp gate_ln source repd plate gate_rep varbias settle vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate gate_rep varbias settle obias_n source_filt vco_bias
xota vdd vss obias_n repd source_filt gate_rep vco_ota
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn centre coil
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u
