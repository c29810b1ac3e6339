current_lp: core current in settled oscillation, low-power mode, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=0 en0=1 ten=5n irefv=50u
.include harness.inc
.include settled.inc
