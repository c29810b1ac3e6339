current_lp: core current in settled oscillation, low-power mode, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=0 en0=1 ten=5n irefv=50u
.include harness.inc

* the core current returns through the coil's centre tap
.tran 2p 200n 0 5p
.meas tran left avg i(l.xvco.xcoil.l1) from=150n to=200n
.meas tran right avg i(l.xvco.xcoil.l2) from=150n to=200n
.meas tran icore_ma param='(left+right)*1e3'
.meas tran err_pct param='100*abs(left+right-0.8m)/0.8m'
