replica: phase margins and low-frequency sign of the bias loop, both modes

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include ../spice/coil.spice
.include drive.inc

* the top-level hookup of vco, with the loop broken at the OTA output
xcore vdd vss tankp tankn vtune band0 band1 band2 gate_lp gate_ln source repd plate gate_rep varbias settle vco_core
xbias vdd vss iref en range gate_lp gate_ln source repd nbias plate gate_rep varbias settle obias_n source_filt vco_bias
xota vdd vss obias_n repd source_filt ota_out vco_ota
vbreak gate_rep ota_out dc 0 ac 1
xbuffer vdd vss tankp tankn nbias en outp outn vco_buffer
xcoil tankp tankn vss coil
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

iinject 0 ota_out dc 0 ac 0

* holds the source node once altered, which takes the tail's own path out of the loop; .ac
* needs it at the oscillating point, where the operating point is the transient's mean
vhold held 0 dc 0
rhold held source 1e12

* holds the replica and tail gates once altered, for the sign runs
vforce forced 0 dc 0
rforce forced gate_rep 1e12

* kick: 4 fC between the tank nodes at t = 0, as in start.inc
ikick tankn tankp dc 0 pulse(0 20u 0 50p 50p 150p 1)

* the settling window is open from t = 0 and shuts by about 30 ns at typical and 50 ns at ss_cold
* and ss_hot, so the tail gates take the replica gate's value, held or not, before the records
* start at 60 ns; .ac ignores the .ic, so its window is shut
.ic v(xbias.closing)={0.40*vdd}

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  alterparam rng = $mode
  reset

  * DC point
  save source
  op
  let source_dc = v(source)
  set held_dc = "$&source_dc"
  destroy all

  * settled oscillation, loop closed
  save source gate_rep
  tran 2p 72n 60n 10p
  meas tran source_mean avg v(source) from=60n to=72n
  meas tran gate_mean avg v(gate_rep) from=60n to=72n
  let stepped = gate_mean + 1e-3
  set held_oscillating = "$&source_mean"
  set gate_base = "$&gate_mean"
  set gate_stepped = "$&stepped"
  destroy all

  * loops: 0 whole at the DC point, 1 replica alone at the DC point, 2 replica alone oscillating
  foreach loop 0 1 2
    if $loop = 1
      alter vhold dc = $held_dc
      alter rhold = 1m
    end
    if $loop = 2
      alter vhold dc = $held_oscillating
      alter rhold = 1m
    end
    save gate_rep ota_out vbreak#branch

    * voltage injection
    alter @vbreak[acmag] = 1
    alter @iinject[acmag] = 0
    ac dec 40 10 1g
    let ratio = -v(ota_out) / v(gate_rep)
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$loop}_voltage.txt ratio_real ratio_imag
    destroy all

    * current injection into the OTA output
    alter @vbreak[acmag] = 0
    alter @iinject[acmag] = 1
    ac dec 40 10 1g
    let forward = -i(vbreak)
    let ratio = (1 - forward) / forward
    let ratio_real = real(ratio)
    let ratio_imag = imag(ratio)
    wrdata replica_{$mode}_{$loop}_current.txt ratio_real ratio_imag
    destroy all
  end
  alter rhold = 1e12

  * sign runs: settled oscillation with the gates held at the closed loop's mean, then 1 mV higher;
  * the step moves repd by about 30 mV, inside its linear range, and source by about 1 mV. They
  * record from 84 ns, because at ss_cold the source node still moved by 6% of its step from 60 ns
  alter rforce = 1m
  foreach level 0 1
    if $level = 0
      alter vforce dc = $gate_base
    else
      alter vforce dc = $gate_stepped
    end
    save outp outn source repd source_filt gate_rep gate_lp gate_ln
    tran 2p 96n 84n 10p
    let vout = v(outp) - v(outn)
    wrdata replica_{$mode}_sign_{$level}.txt vout v(source) v(repd) v(source_filt) v(gate_rep) v(gate_lp) v(gate_ln)
    destroy all
  end
end
.endc
