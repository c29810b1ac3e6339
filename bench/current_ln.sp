current_ln: core current in settled oscillation, low-noise mode, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc
.include settled.inc
