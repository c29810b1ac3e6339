long_record: the whole VCO from enable to 12 us, band code 4, Vtune 0.6 V, printed in 100 ns windows every 250 ns

.param vt=0.6 code=4 rng=1 en0=0 ten=5n irefv=50u
.include hookup.inc

* start: a few 4 fC kicks while the current grows, then nothing, so no seed puts a breakpoint
* every 100 ps through the 12 us
ikick xvco.tankn xvco.tankp dc 0 pwl(0 0 60n 0 60.05n 20u 60.2n 20u 60.25n 0
+ 120n 0 120.05n 20u 120.2n 20u 120.25n 0 180n 0 180.05n 20u 180.2n 20u 180.25n 0
+ 240n 0 240.05n 20u 240.2n 20u 240.25n 0)

.control
save xvco.tankp xvco.tankn outp outn i(l.xvco.xcoil.l1) i(l.xvco.xcoil.l2)
save xvco.gate_rep xvco.gate_lp xvco.gate_ln xvco.source xvco.settle
save xvco.xcore.vargp xvco.xcore.vargn xvco.varbias vdd
tran 2p 12u 0 10p
let tank = v(xvco.tankp) - v(xvco.tankn)
let vout = v(outp) - v(outn)
let core = i(l.xvco.xcoil.l1) + i(l.xvco.xcoil.l2)
let vargate = (v(xvco.xcore.vargp) + v(xvco.xcore.vargn)) / 2
let half = v(vdd)[0] / 2
meas tran closed when v(xvco.settle)=$&half fall=last
echo "closed $&closed"

* one line a window: start, carrier, tank and output peak to peak, core current and node means
let start = 0.25u
while start < 11.85u
  let stop = start + 100n
  meas tran first when tank=0 rise=1 from=$&start
  meas tran last when tank=0 rise=201 from=$&start
  meas tran tank_pp pp tank from=$&start to=$&stop
  meas tran out_pp pp vout from=$&start to=$&stop
  meas tran core_mean avg core from=$&start to=$&stop
  meas tran rep avg v(xvco.gate_rep) from=$&start to=$&stop
  meas tran lp avg v(xvco.gate_lp) from=$&start to=$&stop
  meas tran ln avg v(xvco.gate_ln) from=$&start to=$&stop
  meas tran var avg vargate from=$&start to=$&stop
  meas tran bias avg v(xvco.varbias) from=$&start to=$&stop
  meas tran src avg v(xvco.source) from=$&start to=$&stop
  let carrier = 200 / (last - first)
  echo "window $&start $&carrier $&tank_pp $&out_pp $&core_mean $&rep $&lp $&ln $&var $&bias $&src"
  let start = start + 250n
end
.endc
