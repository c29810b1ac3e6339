* the hookup of harness.inc without its .ic, so nothing but en sets the bias nodes

.include ../spice/vco.spice
.include ../spice/coil.spice
.include drive.inc

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u
.param iseed=0.3u
iseed xvco.tankp xvco.tankn dc 0 trrandom(2 100p 0 {iseed} 0)

.control
set wr_singlescale
set wr_vecnames
foreach tune 0.15 1.05
  alterparam vt = $tune
  reset
  save v(outp) v(outn)
  tran 2p 600n 0 10p
  let vout = v(outp) - v(outn)
  wrdata startup_{$tune}.txt vout
  destroy all
end
.endc
