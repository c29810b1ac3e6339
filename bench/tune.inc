* each band code at both Vtune ends from the DC point, with the nodes that the stress and drift figures need

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p
foreach band 0 1 2 3 4 5 6 7
  foreach tune 0.15 1.05
    alterparam code = $band
    alterparam vt = $tune
    reset
    save outp outn vdd vtune xvco.plate band0 band1 band2
    save xvco.tankp xvco.tankn xvco.source xvco.repd
    save xvco.xcore.bot0p xvco.xcore.bot0n xvco.xcore.bot1p xvco.xcore.bot1n xvco.xcore.bot2p xvco.xcore.bot2n
    save xvco.xcore.hold0 xvco.xcore.hold1 xvco.xcore.hold2
    save xvco.xbuffer.gp xvco.xbuffer.gn xvco.xbuffer.sinkg
    .include start.ctl
    let vout = v(outp) - v(outn)
    wrdata tune_{$band}_{$tune}.txt vout v(outp) v(outn) v(vdd) v(vtune) v(xvco.plate) v(band0) v(band1) v(band2)
+     v(xvco.tankp) v(xvco.tankn) v(xvco.source) v(xvco.gate_lp) v(xvco.gate_ln) v(xvco.gate_rep) v(xvco.repd)
+     v(xvco.xcore.vargp) v(xvco.xcore.vargn)
+     v(xvco.xcore.bot0p) v(xvco.xcore.bot0n) v(xvco.xcore.bot1p) v(xvco.xcore.bot1n) v(xvco.xcore.bot2p) v(xvco.xcore.bot2n)
+     v(xvco.xcore.hold0) v(xvco.xcore.hold1) v(xvco.xcore.hold2)
+     v(xvco.xbuffer.gp) v(xvco.xbuffer.gn) v(xvco.xbuffer.sinkg)
+     tail_lp tail_ln varactor_p varactor_n
    destroy all
  end
end
.endc
