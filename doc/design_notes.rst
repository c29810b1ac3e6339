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
current ratio of 20. The row stays open. The remedies under study are a lower pushing
figure (a swing limited by the supply rather than by the current, or a varactor bias
where the mean capacitance does not follow the swing) and less core-current noise at
1 MHz (a narrower bias loop once start-up is handled by the start-up sink, or a
filtered reference).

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
The stress bench that will judge this is not built yet and is listed in signoff/pending.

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
