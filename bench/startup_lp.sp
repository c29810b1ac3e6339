startup_lp: enable to 90% of the final buffer amplitude, low-power mode, band code 7, both Vtune ends

.param vt=0.15 code=7 rng=0 en0=0 ten=20n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
foreach tune 0.15 1.05
  alterparam vt = $tune
  reset
  save v(outp) v(outn)
  tran 2p 1.2u 0 5p
  let vout = v(outp) - v(outn)
  wrdata startup_{$tune}.txt vout
  destroy all
end
.endc
