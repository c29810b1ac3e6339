Design notes
============

Each entry is a failure met while designing, with its cause and the fix. Figures name
their runs. A block run is a one-off scratch testbench of the cell alone at the named
corner, outside CI and not kept in the project. A single-bench run is `signoff sim
signoff/vco.toml BENCH --corner tt` on the netlists of that moment, and the CI run is
the clean-clone sign-off run of 2026-12-22.

Buffer gate bias from vdd
-------------------------

With the follower gates biased from vdd, the gate of each follower reached about
1.74 V to its bulk at ff_cold in low-noise mode (1.32 V plus a 0.42 V peak swing),
over the 1.65 V thin-oxide limit (buffer block runs at ff_cold). The gates are now biased at 0.9 vdd from an rppd
divider that en switches off, which leaves about 40 mV of margin there.

Buffer sink headroom
--------------------

A 4 um by 1 um sink unit at 50 uA needs about 0.29 V of drain voltage at ss_hot. A
gate bias 0.2 V under vdd left the outputs at 0.25 V with the sinks in triode, and
the gain at 2.65 GHz fell to 0.63 (buffer block runs at ss_hot). The 0.9 vdd bias keeps
the sinks saturated.

Varactor gates on the tank
--------------------------

With the varactor gates DC-coupled to the tank (0 V) and their wells on vtune, each
band was only 3.7% wide in low-noise mode at typical, because the C-V step sat at the
edge of the Vtune range, and the gate-to-well voltage reached about 1.8 V (core block
runs with ideal tail gates and a 40 fF buffer stand-in). The gates
are now AC coupled through 0.83 pF cap_cmim capacitors and biased at plate/3 (about
0.2 V) through rppd. The bands are 6.4 to 7.2% wide and the gate-to-well voltage stays
within -1.32 to +0.66 V at typical. The tuning curve now follows vdd a little, since the
gate bias is vdd/6.

Replica sink accuracy
---------------------

A plain 4 um by 1 um sink on repd moves its current by about 0.23% per mV of drain
voltage, so the core current read 3.7% high with the source node at 0.68 V (bias block
runs at typical against the core). A cascode
(M3) holds the sink's drain near nbias.

Loop broken at one tail-gate wire
---------------------------------

Breaking the replica loop on the core's gate_lp pin alone read -180 degrees at DC in
low-noise mode, because gate_ln is joined to gate_lp inside vco_bias and the six
low-noise units stayed in the loop (bias block run at typical). The replica bench breaks both wires and injects
into gate_lp, where the two join.

Band centre with the real buffer
--------------------------------

The band plan was first set with a 40 fF stand-in for the buffer input and ideal tail
gates. The buffer loads each tank node with about 21 fF, and the first whole-VCO run (a
single-bench run of osc) put
code 4 at Vtune 0.6 V at 2482.9 MHz, 0.6 MHz inside the top of the channels. The fixed
capacitors grew from 13.5 to 55 fF a node, which put it at 2446.1 MHz in the next
single-bench run, and at 2441.8 MHz in the CI run after the mirror fix below.

Core current mismatch
---------------------

With a 4 um by 1 um reference diode and replica sink and a quarter-unit replica, the
30-sample mismatch run at typical (a single-bench run of current_ln and current_lp) gave a sigma of 1.0% in low-noise mode and 1.6% in
low-power mode, with a worst sample of 5.0% against the 6% limit. Mirror mismatch
between the diode and the sink and the small replica set it. The diode and the sink
are now 16 um by 4 um (the sink two of them), and the replica is half a tail unit at
100 uA. The low-noise sigma fell to 0.55% with a worst sample of 2.3% in the next single-bench
run; the CI run gives worst samples of 1.84% (low-noise) and 2.23% (low-power).

Seed source and simulation time
-------------------------------

A seed current that changed every 10 ps forced a breakpoint every 10 ps and made the
oscillating transients 1.8 times slower (100 ns of osc at typical, scratch runs outside
CI). It now holds each value for 100 ps, with its
amplitude scaled so that its density near the carrier is unchanged. With ngspice's
default reltol (1e-3) and a 5 ps maximum step, gear integration reads the frequency
within 0.06% of a run with reltol 1e-4, in about 70% of its time (a 100 ns run at
typical, scratch runs outside CI).

Mirrors of different length
---------------------------

When the reference diode grew to 16 um by 4 um for matching, the 1 um-long mirrors
that copy it kept their widths. A 4 um by 1 um device then carries 28 uA at typical and
22 uA at ss_cold instead of 50 uA, and the 2.4 um by 1 um start-up sink carries 11 to
14 uA instead of 30 uA (scratch mirror runs, outside CI). The buffer's output fell from
1380 to 943 mV at typical (single-bench runs of osc), and at ss_cold the start-up sink
had moved the tail gate only to 0.67 V after 590 ns (a scratch rerun of that osc deck
with the bias nodes saved), so the VCO had not started when osc measured it. The start-up sink and the bias copies now
share the diode's 4 um length (the start-up sink is 9.6 um by 4 um, 30 uA), and the
buffer sinks are 7 um by 1 um units, short to keep their drain capacitance off the
outputs, at about 50 uA each at typical. ss_cold then started and gave 1095 mV (a
single-bench run of osc at ss_cold, and the CI run).

Ripple in the averaged core current
-----------------------------------

The first reading of the reference-step record (a single-bench run of iref_step at
typical) showed the core current swinging by
about 1.8% with a period near 55 ns, which looked like a limit cycle of the bias loop.
The loop was in fact settled: a 4 ns running mean holds 19.5 periods of the 4.88 GHz
second harmonic of the coil current, and the leftover half period let about 17 uA of
it through. The record now takes two 4 ns running means in cascade, which leave about
1 uA. Read that way (a scratch rereading of the same record, outside CI), it gave 0.8% overshoot in low-noise mode and 0.7% in
low-power mode, and the current was within 1% of its new value 38 ns after the step in
low-noise mode and 46 ns after it in low-power mode.

Phase noise in low-noise mode
-----------------------------

The CI run's estimate in low-noise mode is -100.0 to -102.4 dBc/Hz at 1 MHz over the
corners, against the specification's -110 dBc/Hz. The tank term (device and coil noise
through the impulse sensitivity function) is -114 to -117 dBc/Hz and meets it. The
current-pushing term sets the figure: the frequency moves by about -62 MHz/mA of core
current, because the low-noise swing grows with the current and the varactors' mean
capacitance grows with the swing, and the bias loop passes the noise of the reference
chain (the iref diode, the replica sink and the replica) to the tail with the tail's
current ratio of 20. The row stayed open in the first cut. The tail gates now take a filtered copy of a
separate replica gate, the tail runs at a lower gm/Id, and the varactor gates are biased
through megohms from a decoupled node (the entries below). On the drawn core the estimate is
-111.3 to -112.5 dBc/Hz in low-noise mode over the corners, with about 20 pA/rtHz of
core-current noise at 1 MHz (the clean-clone sign-off run of 2026-12-23). The pushing itself
is still -56 to -69 MHz/mA at Vtune 0.6 V, and its split into varactor, pair and bank parts
is open.

Plan figures that the first cut could not reach
-----------------------------------------------

Three figures of the plan were not reached and were replaced by what the devices give.
The OTA tail sink's saturation voltage in weak inversion is about 0.11 V, not 80 mV, so
the OTA's input floor is 0.25 V at typical and 0.31 V at ss_cold (bias block runs), and
the oscillating
source node must stay at 0.39 V or more there (it sits at 0.44 V or more in low-power
mode, in the replica bench of the CI run). The 30 uA start-up sink slews the 16 to 18 pF tail gate at about 1.8 V/us, so the
gate takes about 300 ns rather than 100 ns to reach its operating point, and start-up
takes 276 ns at typical and 375 ns at ss_cold (CI run). The pair reaches a gm/Id of 15
(core block runs) at 0.4 mA
and 85 C within the tank's capacitance budget, not 18, and the low-power loop gain at
ss_hot is 2.31 (CI run).

The low-noise swing is limited by the current rather than by the source node, since the
tank's parallel resistance is 0.8 to 1.3 kohm rather than 600 ohm (loopgain, CI run).
Core block runs at typical put 1.3 to 1.67 V peak differential on the tank, which is also the pair's
gate-to-drain voltage, and let off bank plates dip about 0.1 V below ground at code 0.
The stress rows, built since from the tuning benches, judge this (the entries below).

Integration method and step
---------------------------

The oscillating benches cost about 290 CPU seconds per simulated microsecond with gear
integration and a 5 ps maximum step, which put the whole sign-off run over its time budget.
An accuracy run (scratch runs outside CI, code 0 at Vtune 0.15 V in low-noise mode at
typical, 100 ns from the DC point) compared the frequency with runs at a 2 ps maximum step,
which agree within 0.03% between gear (2722.1 MHz) and the trapezoidal rule (2722.8 MHz).
Gear at 5 ps read 0.23% low and gear at 10 ps 0.55% low. The trapezoidal rule read 0.08%
low at 5 ps, 0.13% at 7 ps, 0.23% at 10 ps and 0.39% at 14 ps, and the swing agreed within
0.1% throughout. The benches now integrate with the trapezoidal rule at a 10 ps maximum step,
as accurate as the first cut's gear at 5 ps in 58% of its time (17.2 against 29.7 CPU
seconds for the run). A single-bench run of tune_lp at typical gave the same coverage
(49.8 MHz) and overlap (75.8%) as the CI run of the first cut.

Tank capacitance of the drawn core
----------------------------------

With the generator's full-length source and drain stripes (90% via coverage) on the pair
and the clamp devices, the extracted core read 798.6 fF of differential tank capacitance
at ss_hot, over the 790 fF that the schematic with its wire loads reaches there (a
`signoff run signoff/vco_core.toml` on the layout of that moment). Magic put 83 fF a node
between the tank and `source`, most of it the side coupling of the pair's interleaved
stripes. Each stripe now reaches only its own band, which takes that coupling to 60 fF a
node and the row to 753 to 781 fF over the corners (the same run on the committed layout).

Swing at ff_cold against the low-power loop gain
------------------------------------------------

The adaptive bias holds the low-noise current in oscillation, so the swing is the current
times the tank resistance. With the 7 nH coil the tank reaches 1995 ohm at ff_cold, code 0
(a single-bench run of loopgain at ff_cold), and scratch runs of the whole VCO at ff_cold,
code 0, Vtune 0.15 V gave 1.99 V peak differential at the nominal current and 2.09 V with
the current 6% high, over the 1.65 V oxide rating on the pair's gate-drain. A 5 pF source
capacitor alone moved it to 2.02 V, because the pair is already near its voltage limit
there. A lower nominal current is no remedy, because the core-current rows measure the
error from 2.0 mA and a 1.8 mA design reads 10% off.

The swing cap and the low-power loop gain pull against each other, because the tank
resistance spreads 2.4 times between ss_hot, code 7 and ff_cold, code 0. A 5 nH coil gave
1.48 to 1.50 V but a low-power loop gain of 1.79 to 1.96 at ss_hot. A wider pair does not
help, because the pair runs in weak inversion at 0.4 mA a side and adds about 2 fF of tank
capacitance per micron: 420 um gave 1.91 and 0.18 um length 1.69 (scratch loopgain runs at
ss_hot). A peak clamp of three diode-connected pMOS in series each way across the tank
conducts only at the swing's peaks, where the impulse sensitivity is least. Three 120 um
devices a string capped the swing at 1.52 V but took the loop gain to 1.93 through their
capacitance. The core now has a 5.2 nH coil (Q 12, 6.64 ohm at 27 C), a 220 um pair,
switches three times the first cut's width and a clamp of 60 um devices, which gave
1.549 V with the current 6% high and a loop gain of 2.015 at ss_hot (a scratch run at
ff_cold and a single-bench run of loopgain at ss_hot).

Drain-source voltage of the pair
--------------------------------

The pair's drain-source peak is the source node plus the single-ended swing. With the
pair's wells on vdd it read 1.504 V at ff_cold over every code and Vtune end, over the
1.5 V rating (a single-bench run of tune_ln at ff_cold with the stress figures). Tying the
wells to `source` lowers the pair's threshold and so the source node: the same run gave
1.447 V. The cost is 2% of low-power loop gain, 2.015 to 1.974 at ss_hot (single-bench runs
of loopgain at ss_hot), because the weaker reverse body bias raises the pair's
subthreshold slope factor.

Tail and varactors for noise
----------------------------

The first cut's 72/0.5 um tail units ran at a gm/Id of 9.5, and the tail set two thirds of
the tank term. The units are now 60/1.5 um at a gm/Id of 5.3 with 90 um2 of gate each, at
the cost of a source-gate voltage of 0.70 V at typical and 0.75 V at ss_cold (scratch
operating-point runs). The replica is a whole unit at 200 uA, so the replica sink has four
16/4 um devices. The kit's varactor model gives no usable AC quality factor (thousands by
default, 3 to 5 with rfmode=1, whatever the length), so the varactor length of 0.25 um
comes from the 1/L^2 scaling of the channel resistance, about four times the Q of 0.5 um
at a C ratio of 2.5 rather than 3.4.

Varactor gate bias
------------------

Each varactor gate is AC coupled through 2.4 pF and biased from `varbias` through an 18 um
rhigh (about 49 kohm) to a tap with 54 fF to vss, and from the tap through a 600 um rhigh
(1.3 Mohm at the resistor's low edge). The settle switch sits at the tap, which the swing
reaches only attenuated, so no switch junction sees the tank. A scratch .noise of the whole
VCO at typical, code 4, Vtune 0.6 V put 3.45 nV/rtHz of common mode on the gates at 1 MHz,
with a gate sensitivity of 244 MHz/V from two settled runs at varbias plus and minus 10 mV,
about -124.5 dBc/Hz by hand against the budget's -123.

Tail-gate filter, settling window and start-up
----------------------------------------------

The bias was rebuilt around a separate replica gate and filtered tail gates. The failures
met on the way, each from scratch bias runs at the named corner:

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - failure
     - cause and fix
   * - the tail gates sat 0.84 mV above the replica gate through a 1 Mohm filter (typical)
     - gate tunnelling of the ten tail units and about 0.4 mV of leakage from the window's
       short switches; the filter is now 0.81 Mohm, the switches are long and the en pull-ups
       on the tail gates are gone, so the worst offset is 0.5 mV
   * - 22 degrees of replica margin at 49 MHz with 1 pF on the replica gate, 36 degrees with
       2.4 pF (typical)
     - the replica gate no longer has the tail capacitance; 5.4 pF with a 1 kohm zero
       resistor gives 84 degrees at 24 MHz
   * - the replica bench read 180 degrees at low frequency
     - the tail's own path (filter, tail, `source`, OTA) is a positive loop with gain over 1
       below about 100 kHz; the bench holds `source`, so only the replica loop is measured
   * - start-up took 609 ns at typical with a 30 uA sink into 32 pF
     - the start-up sink is now 60 uA, 289 ns
   * - an OTA boost switched on by `settle` latched the loop at ss_cold with repd at 1 V
     - it pulled the OTA mirror to 0.32 V and the input pair into triode; the boost is gone
   * - `gate_lp` lagged the replica gate by 0.13 V for 300 ns at ss_cold
     - body effect nearly turned off a 4/8 um short at 0.48 V; the short is now 20/40 um
       with the pMOS well on `gate_lp`
   * - 107 pA/rtHz of core-current noise at 1 MHz (typical) from the range switch between
       `gate_ln` and the shared filter capacitor
     - `gate_ln` has a filter of its own (0.81 Mohm into 22.7 pF), which gives 35.5 pA/rtHz
       at typical and 35.7 at ff_cold; the ten tail units' channel noise is about 33 pA of it
   * - a 1.46 us window at ff_cold was under twice the ss_cold settling (about 0.85 us)
     - the window resistor grew from 550 to 700 um, so the window lasts 1.8 us at ff_cold,
       2.5 us at typical and 3.9 us at ss_cold

Drawn core in simulation
------------------------

Magic extracts every finger as a device of its own, 1334 transistors for the core, and an
80 ns run from the DC point at typical took 26.7 CPU seconds against about 13 for the
schematic (scratch runs outside CI). The simulated netlist (tcl/extracted.tcl) merges the
fingers of each device, joins the 16 straight segments of each bias resistor, drops the
shorted dummies and leaves out coupling under 0.1 fF, which holds 99.7% of Magic's 2058 fF.
The same run then took 15.2 CPU seconds. It also puts the drawn tank wiring, 0.15 to
0.33 ohm to each capacitor and up to 2.4 ohm to the pair gates, in series with each branch.

Settled runs from the DC point
------------------------------

Benches that start from the DC point open the settling window with an .ic on its timing
node. With the window closing at about 80 ns at typical, a record from 50 to 80 ns took in
its close: the replica gate kicked by 4 mV and the varactor gates drifted by 1.1 mV, which
failed the drift limit (a single-bench run of current_ln at typical, and a scratch record of
its state from 0 to 250 ns). The oscillation itself settles within 20 ns at typical. The
window now closes by about 40 ns at typical and 65 ns at ss_cold, and every such bench
records from 80 to 105 ns (scratch records at typical and ss_cold). The varactor gates
keep a few millivolts of the swing's shift when the window closes, because their window
path still has about 150 ns of time constant, and it decays over microseconds; that is
about 1 to 3 MHz of carrier in the benches.

Noise notes split a result line
-------------------------------

The phase-noise bench read the held-phase noise from ngspice's output, with stderr in the
same file, and a note written to stderr split the line of one phase (a single-bench run of
pn_ln at typical). Standard error now goes to a file of its own.

Start-up with the larger tail
-----------------------------

With the 60/1.5 um tail units and both tail-gate filters to slew, the 60 uA start-up sink
took the low-noise start to 613 ns at typical, and osc, which measures from 550 ns, read a
VCO still starting at half its current, at 2609.4 MHz (single-bench runs of startup_ln and
osc at typical on the drawn core). The sink is now 180 uA. The start then takes 218 ns at
typical and 257 ns at ss_cold, and osc reads 2531.7 MHz, the same as a run settled from the
DC point (single-bench runs of startup_ln at typical and ss_cold and of osc at typical). The
start-up runs now stop at 600 ns rather than 900 ns.

Band centre on the drawn core
-----------------------------

The first band plan of the new core relied on the schematic's 100 fF wire load on each tank
node. On the drawn core, which has less, code 4 at Vtune 0.6 V ran at 2531.7 MHz at typical,
and low-power mode ran about 3% above low-noise mode, so no low-power code reached 2400 MHz
(a single-bench run of osc and of tune_lp at typical: coverage -36.7 MHz). Fixed
capacitors of 9.5 um a side put osc at 2425.2 MHz and met every coverage, overlap and stress
row at the four corners in both modes (single-bench runs of osc, tune_ln and tune_lp at each
corner), but the low-power loop gain at ss_hot fell to 1.997, because the lowest band's
frequency sets the coil's parallel resistance (a single-bench run of loopgain at ss_hot).
At 9 um a side osc runs at 2435.1 MHz and the low-power loop gain at ss_hot is 2.012
(single-bench runs of osc at typical and loopgain at ss_hot). The margin is thin: the
crossing at ff, 85 C and 1.08 V gave 1.991 with the 9.5 um capacitors.

Settled runs shortened for the CI budget
----------------------------------------

The clean-clone sign-off run of 7826d24 took 32.0 minutes on 8 cores against 25. Scratch
records from the DC point at tt, ss_cold, ss_hot and ff_cold (both modes, codes 0, 4 and 7,
Vtune 0.15, 0.6 and 1.05 V, 90 to 150 ns each) showed that the window shuts by about 30 ns
at typical, 50 ns at the slow corners and before 20 ns at ff_cold, and that the tail gates
hold within 0.05 mV from 55 ns at every corner. The settled benches now record from 60 to
72 ns in place of 80 to 105 ns. The random seed, which put a breakpoint every 100 ps, was
replaced by a 4 fC kick at t = 0 in the benches that start from the DC point, which cut the
time steps of a run by 23% (a power run at typical, 13657 against 10525 time points). The
seed stays in osc and the start-up benches, where the growth from noise is the figure. From
400 to 600 ns the start-up amplitude moved by at most 1.1% at every corner (the start-up
records of the run of 7826d24), so the start-up runs and osc stop at 420 ns. The
phase-noise bench injects from 62 ns and takes the pushing and the gate sensitivity from
three runs a Vtune value in place of four. Single-bench runs at one corner each gave the
same figures as the run of 7826d24 within its drift: tune_ln at ss_cold (coverage 17.3
against 17.5 MHz), pn_ln at ss_cold (-112.0 dBc/Hz both), startup_ln at ss_hot (277 ns)
and osc at typical (2435.7 against 2435.1 MHz). KLU in place of the default solver saved
only 5% (a power run at typical), because the device models, not the matrix, take the time. The
clean-clone run of commit d219512, with the model bench and reltol 1e-4, took 23.7 minutes on
8 cores. Its model bench runs its 20 transistor states as two ngspice runs side by side,
because its row is the last that signoff schedules and the bench would otherwise hold up the
end of the run alone, and the bank fault is judged by the low-power overlap row, whose bench
is shorter than the low-noise one.

Split of the current pushing
----------------------------

The cross-coupled pair causes almost all of the pushing. Seen from the drain side of each
pair device, its large-signal capacitance rises by about 79 fF per mA of core current at
every Vtune. The varactors, bank switches and clamps oppose it slightly at mid and high
Vtune, and at Vtune 0.15 V the varactors add about 15% to it.

.. table:: Pushing parts in low-noise mode, code 4, tt (MHz/mA, share of the total)

   ================  ==============  ==============  ==============
   Part              Vtune 0.15 V    Vtune 0.6 V     Vtune 1.05 V
   ================  ==============  ==============  ==============
   Total             -83.7           -63.4           -52.9
   Varactors         -12.8 (15%)     +1.1 (-2%)      +4.3 (-8%)
   Bank switches     +0.2 (0%)       +0.1 (0%)       +0.3 (-1%)
   Clamps            +0.6 (-1%)      +0.6 (-1%)      +0.6 (-1%)
   Pair and rest     -71.8 (86%)     -65.2 (103%)    -58.0 (110%)
   Residual          +0.1            +0.1            0.0
   ================  ==============  ==============  ==============

The pushing is the frequency step between runs at 49 and 51 uA of reference over the step in
mean core current, both measured from 60 to 72 ns. A part is the base pushing less the pushing
with that group frozen, each of its devices replaced by a linear capacitor and conductance
equal to its fundamental admittance at the base point, which keeps the frequency within
0.05%. The pair part is the pushing with all three groups frozen, so it also holds the buffer
input (+0.8 MHz/mA at 0.6 V) and the wiring. The resolution is about 0.2 MHz/mA, so the bank
part is not resolved. A cross-check from each device's own capacitance change, weighted by its
share of the stored energy, gave the pair -64.5 MHz/mA at 0.6 V. The varactor part at 0.6 V
grows to 1.5 MHz/mA in a 188 to 200 ns window, because the varactor gates are still moving.
A real cut in the pushing must come from the pair. Linear varactors would make it worse at mid
and high Vtune and would gain at most 15% at the low end. Source: one-off runs at typical on
the extracted core (40 transients, tt only).

Behavioural model fit
---------------------

The model's varactor is a tanh C-V charge, which alone cannot give the 3 to 5% by which
low-noise mode runs below low-power mode at the same code and Vtune: the difference is
46 to 65 fF a node at every Vtune (scratch runs at typical, 30 states), most of it the pair's
capacitance growing with the current (previous entry). The model has a low-noise
capacitance of its own, fitted on two low-noise points at Vtune 0.35 and 0.85 V. A first
fit that took each tank node as a sine matched its points within 0.08% in closed form, but the
simulated model, whose current is a square wave, read up to 0.41% low at the fit points and
0.53% off at Vtune 0.6 V (a single-bench run of the model bench at typical). Three
Gauss-Newton steps on simulated runs of the model now refine the capacitances and the C-V,
which leaves residuals within 0.2% and worst errors at Vtune 0.6 V of 0.40% at typical,
0.56% at ss_cold, 0.52% at ss_hot and 0.79% at ff_cold (the clean-clone sign-off run of
829153b). The largest error is in low-noise mode at code 0 or 7, because the model's low-noise
capacitance and tank loss are one figure each, fitted at code 4, while the transistors' swing
and pair capacitance change with the code.

Varactor gate drift from the simulator's tolerance
--------------------------------------------------

At ff_cold in low-power mode, code 0 and Vtune 0.6 V, the varactor gates drifted by 1.1 mV
over the 12 ns record, which failed the drift limit and stopped the model bench there (a
single-bench run at ff_cold). In a 600 ns scratch record the gates kept falling, 31 mV below
varbias at 550 ns. Ammeters on every terminal at the gate and tap nodes showed 110 to 150 nA
flowing out of the gate into the varactor, and nothing else of note. That current is not
physical. One varactor alone under a 0.3 V, 2.5 GHz swing draws a mean of 20 to 234 nA at
ngspice's default reltol of 1e-3, growing as the maximum step shrinks, but -3 to 6.5 nA at
reltol 1e-4 and -0.7 nA at 1e-5, against -0.23 nA at DC. A built-in diode shows the same
error, so the PSP and OSDI models are not the cause: each cycle a fixed charge is lost while
the nonlinear capacitance's stored charge is accepted off its converged value. At reltol 1e-4
the same state drifts by 0.05 mV over the record, and runs at 1e-4 and 1e-5 agree within
0.01 mV (one-off runs at ff_cold). Every bench now runs at reltol 1e-4, which costs about 20%
of the run time (a power run at typical, 27.4 against 22.9 s). The real gate current, tunnelling
from the well, is 0.75 nA at this state and pushes the gate up. What remains is the 11 mV by
which the gates leave the window above varbias. The bench's window shuts within 20 ns at
ff_cold, and the gate reaches its tap through 49 kohm with about 130 ns of time constant, so
the rest decays over about 4.6 us, about 2 MHz of carrier.

Error lines missed by the command benches
-----------------------------------------

The phase-noise bench looked for ngspice's error lines with a word boundary written as
``\b``, which Tcl's regular expressions read as a backspace, so an ``Error:`` line never
matched. It came to light when a new noise sweep of the bench read a vector from the wrong
plot and the bench went on to fail only at a missing file (a single-bench run of pn_ln at
typical). The pattern now uses ``\y``. The .err files of the clean-clone run of 7826d24 hold
no error line, so no earlier figure rested on a failed analysis.

Bias OTA as a leaf cell
-----------------------

The replica bench broke the bias loop in the replica gate wire and held `source`, so the
tail's own path (filters, tail, `source`, sense filter, OTA) was never part of the measured
loop. Both paths meet only at the OTA's output, which sat inside vco_bias. The
five-transistor OTA is now the cell vco_ota, placed beside vco_bias at the top level with
its sizes and their reasons unchanged. vco_bias passes out `obias_n` and `source_filt`, and
the OTA output joins `gate_rep` only at the top level, so the replica bench breaks the loop
there, apart from the replica gate, the tail-gate filters and their switches. Single-bench
runs of current_ln and replica at typical before and after the move gave the same figures
to five digits (1.8723% at 85 C and 1.08 V, 73.921 and 79.394 degrees).

Broken at the OTA output with both paths live, the whole loop's margin at the DC point
equals the replica loop's within 0.02 degree at every corner. The tail path lowers the loop
gain at 10 Hz from 475.5 to 473 (low-noise mode, typical) and has no effect near the
crossover. The worst margin is 65.7 degrees, for the replica loop alone at the oscillating
point in low-noise mode at ff_cold (single-bench runs of replica at each corner).

Sign of the bias loop in oscillation
------------------------------------

The first sign figure, the change in `repd` over the change in `source` after a 1 mV step
at the OTA output, read -81 in low-power mode at ss_hot. There `source` rose 0.18 mV as the
gates went up, because less current gives less swing and less rectification, so the tail
path is negative feedback and cannot latch the loop. The figure is now the change in
`source` over the change in `repd`, at most 1, which is continuous through zero. The OTA
sees half their difference through the two sense resistors (`source_filt` moved within
0.12 mV of their mean). It reads 0.024 to 0.039 at every corner and -0.012 in low-power mode
at ss_hot (single-bench runs of replica at each corner).

With `gate_rep` held by a source, the window's turn-off charge left the tail gates 0.65 mV
above it (typical, low-noise mode), where the closed loop ends with them level. A
closed-loop run compared with a held run would count that charge as part of the step, so
both sign runs hold the gates, at the closed loop's mean and 1 mV above it, and the charge
cancels. The tail-gate step reads 0.998 to 1.001 mV.

Varactor gates off their running mean
-------------------------------------

The benches' 30 ns window left the varactor gates 4 to 18 mV above their running mean,
because the gate path takes about 6.6 us to settle, and the carrier read about 3 MHz high at
mid-Vtune. Runs from the DC point now keep the settling window shut, as it is in the running
VCO, and bench sources hold the slow nodes until 44 ns and let go by 50 ns (bench/start.inc,
bench/start.ctl). The tail gates are held at `gate_rep` plus their offset at the DC point,
which is the filter leakage with the window shut. The varactor gates are held at `varbias`
plus the gate path's resistance times the gate current in oscillation, read at 36 ns. The
hold senses the gate through two 0.8 ns poles and returns its current to ground. In every
run the gates leave within 0.12 mV of that mean (single-bench runs at every corner). A first
hold, 2 kohm straight onto the gate, loaded the carrier and moved the gate by 2 mV on
release. A second, returning its current into `varbias`, charged `varbias` by 9 mV.

The long records (`make long-record`) show the gates settling 5.5 mV (typical, low-power
mode) and 6.6 mV (ss_cold, low-noise mode) below `varbias` by 12 us, where the tunnelling
current gives 0.4 to 0.8 mV above it. The drift is the simulator's. Two 2 us runs of
current_lp at typical from the same start (scratch copies of the bench, time-weighted means
over 100 ns) drift from -0.42 to -2.06 mV between 0.2 and 1.8 us at reltol 1e-4 and stay
within 0.24 mV at reltol 1e-5, as the varactor's charge error in the entry on the
simulator's tolerance above predicts. The core current of the same runs agrees within
0.02% (0.7729 and 0.7731 mA, and 0.7729 mA at reltol 1e-6 to 300 ns). The carriers of the long
records carry that drift, so the benches read 1.4 to 2.6 MHz above them at typical
(low-power) and ss_cold (low-noise), and within 1.4 MHz elsewhere.

Step error of the 10 ps step
----------------------------

CI keeps a 10 ps maximum step. `make step-error` runs the settled bench at code 4 and Vtune
0.6 V at 10 ps and at 2 ps at every corner in both modes (doc/records/step_error.txt). The
10 ps step reads the carrier 3.1 to 4.2 MHz low in low-noise mode and 5.0 to 5.2 MHz low in
low-power mode. The coverage margins of the tuning benches (18.6 MHz or more) exceed it by
13 MHz or more.

Core current at the running state
---------------------------------

With the tail gates started at `gate_rep` plus their settled leakage offset, current_lp
reads 6.30% at its worst grid point (ff, 85 C, 1.08 V, make settled-point), against 3.76%
with the old window start. The same run held until 300 ns and recorded to 400 ns (a scratch
copy of the bench) settles at 0.7275 mA, 9.1% under 0.8 mA, because the bias loop itself is
still settling when the holds let go at 50 ns. At that point the oscillating `source` node
sits at 0.276 V, the OTA's tail node at 0.136 V and the replica sink's cascode has 31 mV
across it, so the loop has lost most of its gain, `repd` settles 14 mV under `source`, and
the loop takes about 200 ns to settle. The leakage of the tail gates through the 0.81 Mohm
filter (3.9 nA, 2.09 mV at the DC point) is 1.1% of the error. Halving the `gate_lp` filter
resistor, the first attempt at its cause, brought the 72 ns bench from 6.30% to 5.79%
(a scratch copy, single run at that grid point) and was not kept, because the loop's floor
sets most of the error. The entry on the bias loop at the lowest source node below mends it
at its cause.

Held phases off their operating point
-------------------------------------

At ss_cold in low-noise mode, Newton, gmin and source stepping all failed at some held
phases of the phase-noise bench, and ngspice fell back to a transient operating point that
left `source` 46 to 103 mV off its running value. The same happened with `source` free, so
the earlier estimate fell back silently there too. `.option itl1=1000` cleared one phase but
not all, and the held deck now fails on any fallback and on a landing over 1 mV (tank_ln
runs at ss_cold). The longer Newton limit costs about 190 CPU seconds a phase-noise run.

Tank term over Vtune
--------------------

The tank term was taken at Vtune 0.6 V alone. Injections of its own at 0.15 V give an ISF
rms 15% higher than at 0.6 V, so the tank term there is 1.5 dB worse than the 0.6 V
sensitivity scaled by the swing's charge (-110.54 against -112.01 dBc/Hz, pn_ln at typical).
The record (`make tank-record`) scales one injection set to every Vtune and flattens that
spread, so CI injects at 0.15 V, takes the tank term at 0.15 and 0.35 V, and lets the worse
of the two stand in at 0.6, 0.8 and 1.05 V, which can only raise a total. With the flicker
counted, the tank term at 0.15 V and the source node held at its running value, pn_ln at
typical reads -109.87 dBc/Hz, 0.13 dB short of the specification's -110.

Tail noise counted twice
------------------------

The tail's noise near the carrier reaches the tank term through the ISF's mean and the
core-current term through the pushing. The held phases cannot separate the tail's band near
DC from the phase-mean sum, because at the carrier the source capacitor shunts it, and an
estimate taken out of the tank term risks counting it zero times. The conservative double
count stays, and pn prints its size (`tail_twice_db`): 0.60 dB at typical and 0.68 dB at
ff_cold in low-noise mode, 0.18 and 0.36 dB in low-power mode.

Planted faults on the new benches
---------------------------------

With the benches started at the running state, the OTA fault (inputs swapped) no longer
counted as caught by the low-noise current row: at ff_cold, -20 C and 1.32 V the faulty run
stopped on its unsettled tail gates (1.34 mV of drift), so the row ended in an error rather
than a miss, although it read 27.6 to 43.7% at typical (the clean-clone run of commit
a9be1cc). The fault is now aimed at the low-power loop gain, which reads 1.84 at ss_hot on
the faulty copy (a single-bench run of loopgain at every corner on a patched copy). The bank
fault moved from the low-power overlap row, run by the tuning bench at four corners, to the
typical carrier row, one 420 ns run, which reads 2244.2 MHz on the faulty copy (a
single-bench run of osc at tt on a patched copy).

Bias loop at the lowest source node
-----------------------------------

The 9.1% at ff, 85 C and 1.08 V came from the replica sink, not the OTA. A scratch copy of
current_lp held to 150 ns there showed each 16/4 um sink device with 0.237 V across it
against a saturation voltage of 0.290 V, carrying 46.4 uA for 50 uA, and the 0.5 um cascode
with 33 mV across it. The same sink cost 2.9% at typical (48.5 uA a device), because the
reference diode sat at 0.44 V of drain voltage and the sink at 0.31 V, which is most of the
2 to 3.4% by which every corner read low. The OTA's tail had 9 mV of margin.

The reference and the sink are now a cascoded pair with matched drain voltages. M1 and the
four sink devices M2 to M2d are 48/4 um in moderate inversion, and their drains sit near
0.12 V, set by one cascode gate for both: M1c over M1 and M3 over the sink, at one current
density. Both lower devices may run below their saturation voltage, because they see the
same gate and drain voltages. The cascode bias is a diode at that density over a 2.5 kohm
rppd, and M3 is 200/2 um in weak inversion, so the sink holds its current down to a `repd`
of about 0.2 V. A DC sweep of the pair (scratch deck, 50 uA reference, the cascode bias at
12.5 uA over 10 kohm, which sets the same drain voltage) gives the sink current within
-1.1 to +3.6% of four times the reference from 0.25 to 0.6 V of `repd` at
every corner, against the 7% the old sink lost at 0.24 V. The old `nbias` diode now only
feeds the buffer and the start-up sink, from a 50 uA copy (M17, M18), so their currents are
as before. The OTA's inputs grew from 8/1 um to 64/2 um, which lowers their gate-source
voltage by about 55 mV at 85 C and lengthens them against drain-induced gain loss.

Single-bench runs of current_ln and current_lp over their grids at every corner give
1.04% and 1.16% worst (ss, -20 C, 1.08 V and ff, 85 C, 1.08 V), against 3.92% and 6.30%,
with the OTA's input floor at 72 mV or more. The current benches now print the loop's DC
gain and the OTA's four saturation margins, at the DC point and at the settled end
(bench/loop.ctl), and the start-up sink's current, under 0.02 uA at every grid point. The
drawn replica has its drain and source named the other way round, and the loop gain reads
the same within 0.01 dB from the schematic and from the drawn core (current_ln at typical,
27 C, 1.2 V: 50.14 and 50.13 dB, single-bench runs).

Cascode gate resonance
----------------------

With the new sink the replica loop's margin fell to 18 to 35 degrees (single-bench runs of
replica at every corner). The loop gain dropped 21 dB between 3 and 10 MHz with a fast
phase turn, a pole pair near 5 MHz: M3's 2 pF of gate capacitance sat on the cascode bias
node, then a 13 kohm node. Halving the OTA current to lower the crossover made it worse
(17 degrees at ff_cold). A 5 pF bypass on `casc_bias` gave 69 degrees and a second one on
`sink_gate` 73 degrees (scratch copies of the replica deck at ff_cold). With the OTA back at
3 uA and the cascode bias at 50 uA the margins are 61.0 to 70.8 degrees at every corner
in both modes.

Start-up overshoot with the new sink
------------------------------------

The old sink was a triode resistor at low `repd`, so `repd` rose with the replica current
and the skewed inverter released the start-up sink before the replica reached its current.
The new sink holds `repd` near 0 V until the replica passes 200 uA, then `repd` takes about
11 ns to reach the inverter's trip point, while the 180 uA start-up sink slews the 75 pF of
replica and tail gates at 2.4 V/us. `gate_rep` ends 24 mV under its final value and `repd`
rises to 0.9 V, above the OTA's input range, so the OTA returns it at its 3 uA over about
400 ns. osc at typical read 2420.4 MHz at 420 ns against a running carrier of 2431.6 MHz
(a scratch copy of osc to 1 us). With the cascode bias at 12.5 uA the carrier at 420 ns was 2420.4 MHz
and the buffer swing 1158 mV, because its 5 pF bypass on about 13 kohm (a time constant of
about 90 ns, by hand) also recovers from the start's kick. At 50 uA they are 2422.7 MHz and
1236 mV, and the running carrier is reached by about 700 ns.

Three other attempts were run on scratch copies of osc to 1 us at typical and not kept. A
start-up sink ended by a copy of the replica current against 80% of its value (the review's
fix) released it early, and the OTA then slewed the last 20% at 40 mV/us, so the amplitude
stood at 82% of its final value at 420 ns. The same copy against 90% released at about 80%,
28 mV of `gate_rep` short, with the same slow approach. Four times the OTA current while the
window is open, and an nMOS diode from `repd` to `source`, left the recovery as slow, because
the OTA's input pair stays out of range while `repd` sits high. The skewed inverter on
`repd` stays, and signoff/pending keeps the start-up item open.

OTA output floor at 1.08 V
--------------------------

At 1.08 V the replica gate sits about 0.75 V under vdd, 0.33 V at ss and 85 C, while the
OTA's tail node follows the source node, 0.47 V, less the input pair's gate-source voltage.
The output-side input device then has no drain-source voltage left: its margin reads -111
and -88 mV at ss, 85 C, 1.08 V (low-noise and low-power mode) and is negative at most
1.08 V grid points, where the settled loop gain falls to 26.4 dB (single-bench runs of
current_ln and current_lp over their grids). The old design read -78 mV there (a single run
of current_ln at that point on a copy of the last landing). The input floor at ff, 85 C in
low-power mode needs the input pair's gate-source voltage under about 0.10 V, and this floor
needs it over about 0.31 V at ss and 85 C, a spread of 0.21 V against about 0.1 V of
threshold spread between the two corners, so no input pair of a five-transistor OTA meets
both. A level shift between the OTA and `gate_rep`, or tail units that need less
source-gate voltage, is left to the core redesign. The current rows hold at those points
(1.04% worst), and signoff/pending lists the loop-gain and margin rows with these figures.

Drawn devices named as in the schematic
---------------------------------------

The benches read the varactors' gate current by their extracted names, X0 and X7, which
any change to the drawing renumbers. tcl/extracted.tcl now gives a merged transistor its
schematic name where exactly one schematic transistor has the same model, gate, bulk and
diffusion nets, so the benches name Mvarp, Mvarn and Mrep in the drawn core as in the
schematic. The simulated netlist is otherwise unchanged (a diff of both netlists with the
names taken out).

Flicker excess over a device's own floor
----------------------------------------

The flicker excess was each device's density at the offset less its density at the
carrier. For a series R-L branch seen at the held tank nodes that difference is white and
about 140 times the carrier's density, so the coil read as flicker. Each device's white
floor is now taken from its own densities at 1 and 10 MHz with the 1/f part that remains at
10 MHz taken out, and a negative excess is clipped at zero and listed. The pair's flicker
corner is about 4 MHz, so the floor cannot be taken ten times above it under 20 MHz. A
white-only coil oscillator now shows no flicker term, where the old rule read one 7.5 dB
under the white term. On one netlist the low-noise flicker term at typical fell from
-121.0 to -123.5 dBc/Hz (single-bench runs of pn_ln at typical, before and after).

Vtune values of the phase-noise benches
---------------------------------------

The tank record now injects at every Vtune and at the codes nearest 2402 and 2480 MHz. At
typical its totals are worst at 0.35 V (-109.89 dBc/Hz) and 0.15 V (-110.04) in low-noise
mode and at 0.35 V (-114.17) and 0.6 V (-115.04) in low-power mode (runs of tank_ln and of
part of tank_lp at typical). CI's pn benches inject once at 0.35 V and scale to the other
value, and take the core-current and varactor-gate terms at those two values only. Scaling
the other way, from 0.15 V, read about 0.1 dB optimistic, and injecting at 0.6 V and scaling
to 0.35 V read 0.87 dB optimistic in low-power mode.

Every held operating point failed its first Newton attempt and converged by gmin stepping.
`noopiter` skips that attempt with identical densities, and 32 held phases give the same
figure as 64 within 0.02 dB at typical in both modes and at ff_cold in low-noise mode, with
no fallback at ss_cold. The held decks of a pn bench took 43 and 16 s in place of 100 and
41 s in low-noise mode at typical (single-bench runs before and after on one netlist).

Test files in the project root
------------------------------

tcltest writes into the working directory unless told otherwise, so three test files were
committed at the project root. tests/all.tcl now gives tcltest a fresh folder under /tmp
and removes it at the end, and a test fails if that folder lies inside the tree.

Band plan with slow transistors and the least cap_cmim
------------------------------------------------------

The locked corners pair slow transistors with wcs passives and fast transistors with bcs
passives. With slow transistors and bcs passives at 1.08 V (cap_cmim at 0.9 times
nominal), code 7 in low-power mode runs at 2411.2 MHz at -20 C and 2414.0 MHz at 85 C at
Vtune 1.05 V, so no code reaches 2400 MHz: the coverage margin is -11.1 and -14.0 MHz, while
low-noise mode keeps 16.7 and 24.4 MHz (single-bench runs of tune_lp and tune_ln at those
points, signoff/vco_crossings.toml, which keeps the case as rows).

The same code runs 4.6% lower with wcs capacitors (2308.2 MHz at ss_hot, a single-bench run
of tune_lp), so cap_cmim is about 43% of the tank capacitance there, as the two frequencies
give it. There the coil sets the low-power loop gain. The tank reads 655 ohm at 2290.7 MHz
(a single-bench run of loopgain at ss_hot), and the coil's model alone gives 695 ohm there
(5.2 nH with 8.14 ohm at 85 C), so the coil carries 94% of the loss, and its parallel
resistance grows with the square of the frequency. Any change that moves code 7 down with
bcs capacitors moves it nearly as far down with wcs capacitors, so each 1% of frequency
gained at the crossing costs about 2% of loop gain, against a margin of 2.8%. The typical
carrier of code 4 at Vtune 0.6 V sits only 9 MHz above code 7 at the crossing, so a level
shift trades the one row against the other.

Each size was changed alone in the extracted and the schematic netlist of the core, with the
layout not redrawn (single-bench runs of osc at tt, tune_lp at ss with bcs passives, 85 C
and 1.08 V, and loopgain at ss_hot):

.. list-table::
   :header-rows: 1

   * - change
     - typical carrier
     - coverage at the crossing
     - low-power loop gain at ss_hot
   * - none
     - 2422.7 MHz
     - -14.0 MHz
     - 2.056
   * - band switches at half width
     - 2437.7 MHz
     - -14.3 MHz
     - 1.994
   * - fixed capacitors 7 um
     - 2458.2 MHz
     - -46.7 MHz
     - 2.111
   * - pair 280 um
     - 2348.9 MHz
     - 34.2 MHz
     - 2.082
   * - varactor coupling capacitors 50 um
     - 2409.2 MHz
     - 13.2 MHz
     - 2.020
   * - varactor coupling capacitors 70 um
     - 2396.1 MHz
     - 40.0 MHz
     - 1.985

Only the coupling capacitors and a smaller fixed capacitor lower the share of cap_cmim in
the tank's sensitivity, and only the pair adds loop gain, at the price of a capacitance that
grows more in low-noise mode's swing than in low-power mode's. Three band plans built from
these were recorded (doc/records/band_plan_attempt_1.txt to _3.txt, the same kind of runs).
A 280 um pair with smaller switches, bank units and fixed capacitors met the crossing
(8.0 MHz) with a loop gain of 2.092, but put the typical carrier at 2399.2 MHz. Bank units of
8 um with 7 um fixed capacitors gave 37.6 MHz at the crossing, a loop gain of 1.940 and a
typical carrier of 2395.9 MHz. Coupling capacitors of 70 um with 7.33 um fixed capacitors
met the crossing (13.9 MHz at 85 C, 16.4 MHz at -20 C), the typical carrier (2425.2 MHz) and
the loop gain (2.029), but the varactors then see more of the swing, the impulse
sensitivity's rms rose from 1.153 to 1.176 and the low-noise phase noise at typical read
-109.89 dBc/Hz, over the limit, and at ff with wcs passives the varactor gates sat 2.55 mV off
their running mean, over the tuning bench's 1 mV check. The band plan is left as it was, and
signoff/pending lists the low-power coverage at the crossing with its figures. Closing it
needs loop gain at the lowest band from outside the band plan, such as a clamp that holds
the low-noise swing so that the coil can grow (design review R30 and R45).
