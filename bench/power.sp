power: supply power in settled oscillation, both modes, band code 4, Vtune 0.6 V

.param vt=0.6 code=4 rng=1 en0=1 ten=5n irefv=50u
.include harness.inc

.control
set wr_singlescale
set wr_vecnames
foreach mode 1 0
  alterparam rng = $mode
  reset
  save outp outn vdd i(vsupply) xvco.gate_lp xvco.gate_ln xvco.xcore.vargp xvco.xcore.vargn
  tran 2p 72n 60n 10p
  let vout = v(outp) - v(outn)
  let supply = -i(vsupply) * v(vdd)
  wrdata power_{$mode}.txt vout supply v(xvco.gate_lp) v(xvco.gate_ln) v(xvco.xcore.vargp) v(xvco.xcore.vargn)
  destroy all
end
.endc
