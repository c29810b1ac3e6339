* the bias loop at the DC point (first point) and at the settled end: saturation margins of the OTA's
* tail (input floor), inputs (input ceiling, output floor) and load (output ceiling), and of the sink's
* cascode, and the replica loop's DC gain from the devices' conductances. The OTA sees half of
* repd - source through the equal sense resistors, and the sink's own conductance is its triode
* devices' divided by the cascode's gain. The start-up sink's current shows that it is off.
let last = length(time) - 1
let tailmargin = @n.xvco.xota.xm1.nsg13_lv_nmos[vds] - @n.xvco.xota.xm1.nsg13_lv_nmos[vdss]
let inmargin = @n.xvco.xota.xm2.nsg13_lv_nmos[vds] - @n.xvco.xota.xm2.nsg13_lv_nmos[vdss]
let outmargin = @n.xvco.xota.xm3.nsg13_lv_nmos[vds] - @n.xvco.xota.xm3.nsg13_lv_nmos[vdss]
let loadmargin = abs(@n.xvco.xota.xm5.nsg13_lv_pmos[vds]) - abs(@n.xvco.xota.xm5.nsg13_lv_pmos[vdss])
let cascodemargin = @n.xvco.xbias.xm3.nsg13_lv_nmos[vds] - @n.xvco.xbias.xm3.nsg13_lv_nmos[vdss]
let sinkconductance = 4 * @n.xvco.xbias.xm2.nsg13_lv_nmos[gds] * @n.xvco.xbias.xm3.nsg13_lv_nmos[gds] / (@n.xvco.xbias.xm3.nsg13_lv_nmos[gm] + @n.xvco.xbias.xm3.nsg13_lv_nmos[gds])
let sense = 0.1 / abs(i(vsense))
let otagain = @n.xvco.xota.xm3.nsg13_lv_nmos[gm] / (@n.xvco.xota.xm3.nsg13_lv_nmos[gds] + @n.xvco.xota.xm5.nsg13_lv_pmos[gds])
let replicagain = @n.xvco.xcore.xmrep.nsg13_lv_pmos[gm] / (@n.xvco.xcore.xmrep.nsg13_lv_pmos[gds] + sinkconductance + 0.5 / sense)
let loopgain = 0.5 * otagain * replicagain
let startupsink = abs(@n.xvco.xbias.xm6.nsg13_lv_nmos[ids])
setplot new
let point = vector(2)
let ota_floor = vector(2)
let ota_ceiling = vector(2)
let ota_out_floor = vector(2)
let ota_out_ceiling = vector(2)
let sink_cascode = vector(2)
let loop_gain = vector(2)
let startup_sink = vector(2)
let ota_floor[0] = tran1.tailmargin[0]
let ota_floor[1] = tran1.tailmargin[tran1.last]
let ota_ceiling[0] = tran1.inmargin[0]
let ota_ceiling[1] = tran1.inmargin[tran1.last]
let ota_out_floor[0] = tran1.outmargin[0]
let ota_out_floor[1] = tran1.outmargin[tran1.last]
let ota_out_ceiling[0] = tran1.loadmargin[0]
let ota_out_ceiling[1] = tran1.loadmargin[tran1.last]
let sink_cascode[0] = tran1.cascodemargin[0]
let sink_cascode[1] = tran1.cascodemargin[tran1.last]
let loop_gain[0] = tran1.loopgain[0]
let loop_gain[1] = tran1.loopgain[tran1.last]
let startup_sink[0] = tran1.startupsink[0]
let startup_sink[1] = tran1.startupsink[tran1.last]
wrdata loop.txt point ota_floor ota_ceiling ota_out_floor ota_out_ceiling sink_cascode loop_gain startup_sink
