* one run from the DC point, recorded from 60 ns, after the start's holds have let go: the carrier,
* the core current through the coil's centre tap, the supply current and the slow nodes against
* their running values

* the sense filter's resistance at this corner, from a copy of R2 and R3 of vco_bias
vsense sense 0 0.1
xsense sense 0 0 rppd w=0.5u l=97u

.control
set wr_singlescale
set wr_vecnames
set maxstep = 10p
save outp outn vdd xvco.tankp xvco.tankn i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2) i(vsupply)
save @n.xvco.xota.xm1.nsg13_lv_nmos[vds] @n.xvco.xota.xm1.nsg13_lv_nmos[vdss]
save @n.xvco.xota.xm2.nsg13_lv_nmos[vds] @n.xvco.xota.xm2.nsg13_lv_nmos[vdss]
save @n.xvco.xota.xm3.nsg13_lv_nmos[vds] @n.xvco.xota.xm3.nsg13_lv_nmos[vdss]
save @n.xvco.xota.xm3.nsg13_lv_nmos[gm] @n.xvco.xota.xm3.nsg13_lv_nmos[gds]
save @n.xvco.xota.xm5.nsg13_lv_pmos[vds] @n.xvco.xota.xm5.nsg13_lv_pmos[vdss] @n.xvco.xota.xm5.nsg13_lv_pmos[gds]
save @n.xvco.xcore.xmrep.nsg13_lv_pmos[gm] @n.xvco.xcore.xmrep.nsg13_lv_pmos[gds]
save @n.xvco.xbias.xm3.nsg13_lv_nmos[vds] @n.xvco.xbias.xm3.nsg13_lv_nmos[vdss]
save @n.xvco.xbias.xm3.nsg13_lv_nmos[gm] @n.xvco.xbias.xm3.nsg13_lv_nmos[gds] @n.xvco.xbias.xm2.nsg13_lv_nmos[gds]
save @n.xvco.xbias.xm6.nsg13_lv_nmos[ids] i(vsense)
.include start.ctl
let vout = v(outp) - v(outn)
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
let supply = -i(vsupply) * v(vdd)
wrdata settled.txt vout core supply tail_lp tail_ln varactor_p varactor_n
.include loop.ctl
.endc
