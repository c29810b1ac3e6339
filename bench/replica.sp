replica: phase margin and unity-gain frequency of the replica bias loop, both modes

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include ../spice/coil.spice
.include drive.inc

* the top-level hookup of vco, with the loop broken in both tail-gate wires
* (gate_ln is joined to gate_lp inside vco_bias in low-noise mode, so both are one return node)
xcore vdd vss tankp tankn vtune band0 band1 band2 core_lp core_ln source repd plate vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate vco_bias
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn vss coil
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

vbreak_lp core_lp gate_lp dc 0 ac 1
vbreak_ln core_ln gate_ln dc 0 ac 1
iinject 0 gate_lp dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  alterparam rng = $mode
  reset
  if $mode = 0
    alter @vbreak_ln[acmag] = 0
  end
  save gate_lp core_lp vbreak_lp#branch vbreak_ln#branch

  * voltage injection
  ac dec 40 10 1g
  let ratio = -v(gate_lp) / v(core_lp)
  let ratio_real = real(ratio)
  let ratio_imag = imag(ratio)
  wrdata replica_{$mode}_voltage.txt ratio_real ratio_imag
  destroy all

  * current injection into the return node
  alter @vbreak_lp[acmag] = 0
  alter @vbreak_ln[acmag] = 0
  alter @iinject[acmag] = 1
  ac dec 40 10 1g
  let forward = -(i(vbreak_lp) + i(vbreak_ln))
  let ratio = (1 - forward) / forward
  let ratio_real = real(ratio)
  let ratio_imag = imag(ratio)
  wrdata replica_{$mode}_current.txt ratio_real ratio_imag
  destroy all
end
.endc
