settled_long_lp: core current to 400 ns with the tail gates held to 300 ns, low-power mode, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=0 en0=1 ten=5n irefv=50u
.include settled_long.inc
