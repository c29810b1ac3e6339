buffer: differential output into 50 fF a side, low-power mode, at the two tuning extremes

.param vt=0.15 code=0 rng=0 en0=1 ten=5n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p

* code 0 at Vtune 0.15 V, the top of the range
save outp outn
.include start.ctl
let vout = v(outp) - v(outn)
wrdata buffer_top.txt vout tail_lp tail_ln varactor_p varactor_n
destroy all

* code 7 at Vtune 1.05 V, the bottom of the range
alterparam code = 7
alterparam vt = 1.05
reset
save outp outn
.include start.ctl
let vout = v(outp) - v(outn)
wrdata buffer_bottom.txt vout tail_lp tail_ln varactor_p varactor_n
.endc
