startup_ln: enable to 90% of the final buffer amplitude, low-noise mode, band code 7, both Vtune ends

.param vt=0.15 code=7 rng=1 en0=0 ten=20n irefv=50u
.include startup.inc
