tune_ln: each band code at both Vtune ends, low-noise mode

.param vt=0.15 code=0 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
foreach band 0 1 2 3 4 5 6 7
  foreach tune 0.15 1.05
    alterparam code = $band
    alterparam vt = $tune
    reset
    save v(outp) v(outn)
    tran 2p 100n 70n 5p
    let vout = v(outp) - v(outn)
    wrdata tune_{$band}_{$tune}.txt vout
    destroy all
  end
end
.endc
