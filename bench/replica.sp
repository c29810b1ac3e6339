replica: phase margin and unity-gain frequency of the replica bias loop, both modes

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include ../spice/coil.spice
.include drive.inc

* the top-level hookup of vco, with the loop broken in the replica gate wire
xcore vdd vss tankp tankn vtune band0 band1 band2 gate_lp gate_ln source repd plate core_rep varbias settle vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate gate_rep varbias settle vco_bias
vbreak_rep core_rep gate_rep dc 0 ac 1
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn vss coil
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

iinject 0 gate_rep dc 0 ac 0

* the settling window is open for the first 60 ns of each transient, so the tail gates follow the
* oscillating point; .ic is ignored by .ac, whose operating point has the window closed
.ic v(xbias.closing)={0.25*vdd}

* holds the source node at its DC value, then at its oscillating mean. Held, it keeps the
* tail's own path (filter, tail, source, OTA) out of the loop. That path is positive feedback
* with a gain above 1 below about 100 kHz, and broken at the replica gate alone it would turn
* the measured loop by 180 degrees there. The replica path is about 100 times stronger.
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
    if $point = 0
      op
      let mean = v(source)
    else
      save source
      tran 2p 150n 100n 10p
      meas tran mean avg v(source) from=100n to=150n
    end
    set held = "$&mean"
    destroy all
    alter vhold dc = $held
    alter rhold = 1m
    save gate_rep core_rep vbreak_rep#branch

    * voltage injection
    ac dec 40 10 1g
    let ratio = -v(gate_rep) / v(core_rep)
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$point}_voltage.txt ratio_real ratio_imag
    destroy all

    * current injection into the return node
    alter @vbreak_rep[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 10 1g
    let forward = -i(vbreak_rep)
    let ratio = (1 - forward) / forward
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$point}_current.txt ratio_real ratio_imag
    destroy all
  end
end
.endc
