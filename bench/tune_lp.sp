tune_lp: each band code at both Vtune ends, low-power mode

.param vt=0.15 code=0 rng=0 en0=1 ten=5n irefv=50u
.include harness.inc
.include tune.inc
