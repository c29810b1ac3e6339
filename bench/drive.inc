* supply, reference and pin drivers
* needs the parameters vt, code, rng, en0, ten and irefv; pins are driven through 1 kohm with 100 ps edges, and en rises at ten unless en0 is 1

vsupply vdd 0 {vdd}
vground vss 0 0
iref 0 iref {irefv}

vtune_drive vtune_source 0 {vt}
rtune vtune_source vtune 1k
vband0_drive band0_source 0 {vdd*(code-2*floor(code/2))}
rband0 band0_source band0 1k
vband1_drive band1_source 0 {vdd*(floor(code/2)-2*floor(code/4))}
rband1 band1_source band1 1k
vband2_drive band2_source 0 {vdd*floor(code/4)}
rband2 band2_source band2 1k
vrange_drive range_source 0 {rng*vdd}
rrange range_source range 1k
ven_drive en_source 0 pwl(0 {en0*vdd} {ten} {en0*vdd} {ten+100p} {vdd})
ren en_source en 1k
