replica: phase margin and unity-gain frequency of the replica bias loop, both modes

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include ../spice/coil.spice
.include drive.inc

* the top-level hookup of vco, with the loop broken in both tail-gate wires
* (gate_ln is joined to gate_lp inside vco_bias in low-noise mode, so both are one return node)
xcore vdd vss tankp tankn vtune band0 band1 band2 core_lp core_ln source repd plate core_rep varbias settle vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate gate_rep varbias settle vco_bias
vbreak_rep core_rep gate_rep dc 0 ac 1
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn vss coil
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

vbreak_lp core_lp gate_lp dc 0 ac 1
vbreak_ln core_ln gate_ln dc 0 ac 1
iinject 0 gate_lp dc 0 ac 0

* holds the source node at its oscillating mean for the second pair of runs; open at first
vhold held 0 dc 0
rhold held source 1e12

* a small kick between the tank nodes starts the oscillation that sets the mean
ikick tankn tankp dc 0 pulse(0 20u 1n 20p 20p 200p 1)

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  foreach point 0 1
    alterparam rng = $mode
    reset
    if $point = 1
      * the mean of the source node in settled oscillation, then held there
      save source
      tran 2p 150n 100n 5p
      meas tran mean avg v(source) from=100n to=150n
      set held = "$&mean"
      destroy all
      alter vhold dc = $held
      alter rhold = 1m
    end
    if $mode = 0
      alter @vbreak_ln[acmag] = 0
    end
    save gate_lp core_lp vbreak_lp#branch vbreak_ln#branch vbreak_rep#branch

    * voltage injection
    ac dec 40 10 1g
    let ratio = -v(gate_lp) / v(core_lp)
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$point}_voltage.txt ratio_real ratio_imag
    destroy all

    * current injection into the return node
    alter @vbreak_lp[acmag] = 0
    alter @vbreak_ln[acmag] = 0
    alter @vbreak_rep[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 10 1g
    let forward = -(i(vbreak_lp) + i(vbreak_ln) + i(vbreak_rep))
    let ratio = (1 - forward) / forward
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$point}_current.txt ratio_real ratio_imag
    destroy all
  end
end
.endc
