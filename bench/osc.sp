osc: the whole VCO from enable, low-noise mode, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=0 ten=5n irefv=50u
.include seeded.inc

.control
save v(outp) v(outn)
tran 2p 420n 390n 10p
set wr_singlescale
set wr_vecnames
let vout = v(outp) - v(outn)
wrdata osc.txt vout
.endc
