mode_changes: core current and amplitude after range and enable edges while running, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 irefv=50u
.param ln_to_lp=0.3u lp_to_ln=1.8u en_off=3.3u en_on=3.5u stop=5.7u
.include ../spice/vco.spice
.include ../spice/coil.spice

* drivers as in drive.inc, with range and en stepped
vsupply vdd 0 {vdd}
vground vss 0 0
iref 0 iref {irefv}
vtune_drive vtune_source 0 {vt}
rtune vtune_source vtune 1k
vband0_drive band0_source 0 0
rband0 band0_source band0 1k
vband1_drive band1_source 0 0
rband1 band1_source band1 1k
vband2_drive band2_source 0 {vdd}
rband2 band2_source band2 1k
vrange_drive range_source 0 pwl(0 {vdd} {ln_to_lp} {vdd} {ln_to_lp+100p} 0 {lp_to_ln} 0 {lp_to_ln+100p} {vdd})
rrange range_source range 1k
ven_drive en_source 0 pwl(0 {vdd} {en_off} {vdd} {en_off+100p} 0 {en_on} 0 {en_on+100p} {vdd})
ren en_source en 1k

xvco vdd vss vtune band0 band1 band2 range en iref outp outn vco
xloadp outp vss cap_cmim w=5.75u l=5.75u
xloadn outn vss cap_cmim w=5.75u l=5.75u

* seed as in seeded.inc; the window opened longer than in harness.inc
.param iseed=0.3u
iseed xvco.tankp xvco.tankn dc 0 trrandom(2 100p 0 {iseed} 0)
.ic v(xvco.xbias.closing)={0.25*vdd}

.control
save i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2) xvco.tankp xvco.tankn
tran 2p 5.7u 0 10p
let core = (i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)) * 1e3
let swing = v(xvco.tankp) - v(xvco.tankn)

* settled before each edge
meas tran ln_ma avg core from=0.25u to=0.3u
meas tran ln_pp pp swing from=0.25u to=0.3u
meas tran lp_ma avg core from=1.75u to=1.8u
meas tran lp_pp pp swing from=1.75u to=1.8u
meas tran back_ma avg core from=3.25u to=3.3u
meas tran back_pp pp swing from=3.25u to=3.3u
meas tran end_ma avg core from=5.65u to=5.7u
meas tran end_pp pp swing from=5.65u to=5.7u

* 1 us after each edge
meas tran lp_1us_ma avg core from=1.25u to=1.3u
meas tran lp_1us_pp pp swing from=1.25u to=1.3u
meas tran ln_1us_ma avg core from=2.75u to=2.8u
meas tran ln_1us_pp pp swing from=2.75u to=2.8u
meas tran off_1us_ma avg core from=4.25u to=4.3u
meas tran off_1us_pp pp swing from=4.25u to=4.3u
meas tran on_1us_ma avg core from=4.45u to=4.5u
meas tran on_1us_pp pp swing from=4.45u to=4.5u

* errors in percent: current against the nominal, amplitude against the end of the state
let lp_current_pct = 100 * (lp_1us_ma - 0.8) / 0.8
let ln_current_pct = 100 * (ln_1us_ma - 2.0) / 2.0
let off_current_pct = 100 * (off_1us_ma - 2.0) / 2.0
let on_current_pct = 100 * (on_1us_ma - 2.0) / 2.0
let lp_swing_pct = 100 * (lp_1us_pp - lp_pp) / lp_pp
let ln_swing_pct = 100 * (ln_1us_pp - back_pp) / back_pp
let off_swing_pct = 100 * (off_1us_pp - end_pp) / end_pp
let on_swing_pct = 100 * (on_1us_pp - end_pp) / end_pp
print lp_current_pct ln_current_pct off_current_pct on_current_pct
print lp_swing_pct ln_swing_pct off_swing_pct on_swing_pct
.endc
