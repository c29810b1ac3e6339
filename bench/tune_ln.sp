tune_ln: each band code at both Vtune ends, low-noise mode

.param vt=0.15 code=0 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc
.include tune.inc
