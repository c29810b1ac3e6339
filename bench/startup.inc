* start-up from enable at code 7, both Vtune ends, with no .ic, so nothing but en sets the bias nodes;
* the final amplitude is that of the running VCO, after the settling window has closed, from a run
* from the DC point at the same state (bench/start.inc), since the window stays open 1.8 to 3.9 us

.include seeded.inc
.param held=0
.include start.inc

.control
set wr_singlescale
set wr_vecnames
foreach tune 0.15 1.05
  alterparam vt = $tune
  alterparam en0 = 0
  alterparam held = 0
  reset
  save v(outp) v(outn)
  tran 2p 420n 0 10p
  let vout = v(outp) - v(outn)
  wrdata startup_{$tune}.txt vout
  destroy all
end

set maxstep = 10p
foreach tune 0.15 1.05
  alterparam vt = $tune
  alterparam en0 = 1
  alterparam held = 1
  reset
  save outp outn
  .include start.ctl
  let vout = v(outp) - v(outn)
  wrdata running_{$tune}.txt vout tail_lp tail_ln varactor_p varactor_n
  destroy all
end
.endc
