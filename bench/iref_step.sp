iref_step: core current after a 2 % step of the reference in settled oscillation, low-noise mode

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

istep 0 iref pwl(0 0 150n 0 150.1n 1u)

.control
save i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)
tran 2p 450n 100n 10p
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
set wr_singlescale
set wr_vecnames
wrdata iref_step.txt core
.endc
