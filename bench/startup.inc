* start-up from enable at code 7, both Vtune ends, with no .ic, so nothing but en sets the bias nodes;
* from 400 to 600 ns the amplitude moved by at most 1.1% and the 90% time by under 2 ns at every
* corner (the start-up records of the clean-clone run of 7826d24), so 420 ns shows it settled

.include seeded.inc

.control
set wr_singlescale
set wr_vecnames
foreach tune 0.15 1.05
  alterparam vt = $tune
  reset
  save v(outp) v(outn)
  tran 2p 420n 0 10p
  let vout = v(outp) - v(outn)
  wrdata startup_{$tune}.txt vout
  destroy all
end
.endc
