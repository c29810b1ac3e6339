accuracy: the settled carrier at a maximum time step of 10 ps and of 2 ps, both modes, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  foreach maxstep 10p 2p
    alterparam rng = $mode
    reset
    save outp outn
    .include start.ctl
    let vout = v(outp) - v(outn)
    wrdata accuracy_{$mode}_{$maxstep}.txt vout tail_lp tail_ln varactor_p varactor_n
    destroy all
  end
end
.endc
