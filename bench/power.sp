power: supply power in settled oscillation, both modes, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p
foreach mode 1 0
  alterparam rng = $mode
  reset
  save outp outn vdd i(vsupply)
  .include start.ctl
  let vout = v(outp) - v(outn)
  let supply = -i(vsupply) * v(vdd)
  wrdata power_{$mode}.txt vout supply tail_lp tail_ln varactor_p varactor_n
  destroy all
end
.endc
