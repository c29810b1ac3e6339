VCO datasheet
=============

The block is a 2.4 GHz LC voltage-controlled oscillator for a Bluetooth Low Energy
transceiver on IHP SG13G2, built from sg13_lv devices for a 1.08 to 1.32 V supply over
-20 to 85 C. A pMOS cross-coupled pair with a pMOS tail drives a 5.2 nH centre-tapped coil
of Q 12 outside the core. Adaptive gate biasing sets the tail: a five-transistor OTA (its own
cell, `vco_ota`) drives a replica tail unit until the replica drain sits at the tail's own
drain voltage. The replica's current is taken by a cascoded sink whose lower devices sit at
the same drain voltage as the reference's, so it holds four times the reference down to a
replica drain of about 0.2 V. The tail gates take the replica gate through 0.81 Mohm
filters, so the core current follows the 50 uA reference over process, supply and
temperature without trim. A settling window shorts the
filters and the varactor-gate resistors for 1.8 to 3.9 us after every enable and range edge.
AC-coupled pMOS varactors, whose diffusions and n-well are one node on vtune (a MOS capacitor
that is not yet the inversion-mode device with its well on vdd), and a 3-bit binary cap_cmim bank tune the tank, a
peak clamp holds the swing under the oxide rating, and an AC-coupled source follower drives
the divider. The core (`vco_core`) is drawn, and every figure below is taken with it
extracted. The bias block, the OTA and the buffer are simulated from their schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 15 12 73

   * - pin
     - direction
     - function
   * - vdd, vss
     - supply
     - 1.08 to 1.32 V
   * - en
     - input
     - high enables. Low turns off the OTA, the start-up sink and the buffer sinks and pulls the replica and tail gates to vdd.
   * - range
     - input
     - high selects low-noise mode, low selects low-power mode
   * - band2..band0
     - input
     - binary band code. A set bit adds bank capacitance, so code 0 is the highest band and code 7 the lowest.
   * - vtune
     - input
     - 0.15 to 1.05 V. Raising it lowers the frequency.
   * - iref
     - input
     - 50 uA into the pin
   * - outp, outn
     - output
     - buffered carrier for a divider input of 50 fF a side

Operating modes
---------------

.. list-table::
   :header-rows: 1

   * - en
     - range
     - mode
     - core current
     - supply power at typical
   * - low
     - either
     - off
     - none
     - the bias block's reference mirrors stay biased and still draw supply current
   * - high
     - high
     - low-noise (receive)
     - 2.0 mA
     - 3.56 mW
   * - high
     - low
     - low-power (listen)
     - 0.8 mA
     - 2.09 mW

After en rises, the amplitude reaches 90% of its final value within 314 ns at every corner
(code 7, both Vtune ends). The start-up sink overshoots the replica gate by about 24 mV, so
the carrier reaches its running value about 700 ns after en at typical (design notes,
start-up overshoot with the new sink). Range and en may change while the VCO runs. The current and the
amplitude recover within 1 us of every edge, including en held low for 200 ns
(doc/mode_changes.rst). The band code selects one of eight overlapping bands. The
synthesizer picks the code, which is not part of this block.

Results
-------

.. include:: results.rst

The phase-noise figures are estimates. ngspice has no periodic noise analysis, so the
estimate combines .noise at 32 held phases of the cycle, weighted by an impulse sensitivity
function from charge injection at 16 phases at Vtune 0.35 V, with the common source node
held at its running value through an inductor. White noise enters through the phase mean of
the ISF squared, and each device's flicker excess over its own white floor near DC through
the square of the phase mean of its signed effective ISF. The tank term is taken at Vtune
0.35 V and at 0.15 V (low-noise mode) or 0.6 V (low-power mode), where the tank record
(make tank-record) puts the worst totals at typical, the second from the first set of
injections scaled by the swing's charge. The core-current and varactor-gate terms come from
settled runs and .noise at the same two values, and the figure is the worse total. The
tail's noise near DC is counted in both the tank and the core-current term, on the
pessimistic side. The model row compares
the Verilog-A model with the extracted transistors at Vtune 0.6 V, codes 0, 4 and 7, both
modes, a point that its fit never sees.

Tuning
------

.. image:: tuning.png

The curves are the model's, fitted at typical, for every code in both modes (make
tuning-curves, doc/records/tuning_*.txt holds every corner). The grey band is 2400 to
2483.5 MHz. Low-power mode runs 3 to 5% above low-noise mode at the same code and Vtune,
because the pair's capacitance grows with the core current, so each mode uses its own code.
The varactor's C-V step lies near Vtune 0.6 V, where the gain is largest. Between Vtune 0.35
and 0.85 V it averages about 210 MHz/V at code 4 in low-noise mode at typical.

At the four sign-off corners (typical, ss at 1.08 V and -20 or 85 C with wcs passives, and
ff at 1.32 V and -20 C with bcs passives) every code overlaps its neighbours by 75% or more,
and the best code covers the whole band with at least 18 MHz to spare in both modes (the
results table). With fast transistors and wcs passives the best code keeps at least 23.8 MHz
in both modes over the supply and temperature range (make tune-crossings, doc/crossings.rst).

Low-power mode does not reach 2400 MHz with slow transistors and low MIM capacitance. With
ss transistors and bcs passives its lowest band, code 7, stops 11 to 16 MHz above 2400 MHz at
Vtune 1.05 V over the supply and temperature range, so carriers from 2400 MHz up to 2411 to
2416 MHz, the 2402 MHz advertising channel among them, cannot be reached in that mode there.
Low-noise mode
covers the band there with at least 16.7 MHz to spare (the same runs).

Phase noise
-----------

.. image:: phase_noise.png

The plot is the estimate at typical against offset, at the worst Vtune of the 1 MHz figure
(make pn-offsets, doc/records/pn_l?_tt.txt). The tank term carries the flicker excess,
taken at 100 kHz and 1 MHz and drawn in dB per decade through them, so it falls at 20 dB a
decade near 1 MHz and faster below. The
core-current and varactor-gate terms come from the noise of the bias resistors and the
reference chain through the frequency's sensitivity to them, and rise faster below about
1 MHz, so the 100 kHz stretch figure (-85 dBc/Hz) is not met.

Start-up
--------

.. image:: startup.png

The plot is the output after en rises at 20 ns at typical, code 7, both Vtune ends, both
modes (make startup-record, doc/records/startup_l?_tt.txt). The start grows from a seed
as large as the tank's own noise. The settling window is still open at the end of the plot.

Behavioural model
-----------------

`model/vco.va` is an event-free Verilog-A model of the whole block with the same pins as
`vco`, compiled by OpenVAF (`make model` writes build/model/vco.osdi). To use it, load the
compiled model (`osdi build/model/vco.osdi` in .spiceinit) and include `model/vco.spice` in
place of the transistor-level `vco`. It contains:

* the coil as two 2.6 nH halves to the common node,
* a fixed capacitance, a capacitance for each band code and one for low-noise mode on each
  tank node,
* a varactor on each node as a charge q(v(tank) - vtune) with a tanh C-V, so that the swing
  moves the frequency as it does in the transistors,
* a tank loss and a tanh-limited negative conductance for each mode, scaled by the
  reference current,
* the supply current of each mode, the reference pin as a resistor, and source-follower
  outputs,
* a charge kick on the enable edge, which starts the symmetric tank.

The pins are read as smooth levels, so the model uses no cross, timer, transition, idtmod
or absdelay. Its default parameters are the typical corner's fit. The model bench fits it at
each corner from 20 transistor runs of the extracted core: low-power mode at codes 0, 4 and
7 and Vtune 0.15, 0.35, 0.85 and 1.05 V, and low-noise mode at code 4 and Vtune 0.35 and
0.85 V. A closed-form fit of the C-V and the bank, which takes the tank voltage as a sine,
starts three Gauss-Newton steps on simulated runs of the model. The bench prints the
parameters, the residual at each fit point and the error at each check point.

The worst error at Vtune 0.6 V is 0.34% at typical, 0.45% at ss_cold, 0.48% at ss_hot and
0.72% at ff_cold, against the specification's 1% (the clean-clone sign-off run of commit
2a07fa2). It is largest in low-noise mode at code 0
or 7, because the model's low-noise capacitance and tank loss are one figure each, fitted at
code 4.

Layout
------

.. image:: vco_core.png

The core measures 36,698 um2. It is symmetric about the tank axis, with the pair and the
tail arrays in common centroid with dummies (doc/vco_core_layout.rst). It is DRC clean in
the kit's KLayout deck and matches its schematic in LVS. The coil lands on the tank ports
at the top of the two topmetal1 trunks.

Sign-off status
---------------

`signoff run signoff/vco.toml` ends in SIGNOFF OPEN in the clean-clone run of commit
2a07fa2, and `signoff run signoff/vco_core.toml` in SIGNOFF PASS. Every row of the
specification is met at the four sign-off corners. With slow transistors and bcs passives
the low-power coverage misses by 11.1 to 14.0 MHz at 1.08 V (Tuning), so `signoff run
signoff/vco_crossings.toml` ends in SIGNOFF OPEN with that row listed as out of reach. The low-noise phase noise meets -110 dBc/Hz by
0.05 dB at typical (-110.05, and -110.28 to -111.35 at the other corners), which leaves no
margin for the estimate's own error. The core current holds within 1.16% of nominal over
every corner, supply and temperature. The project's own rows on the bias loop's DC gain
(40 dB) and the OTA's saturation margin (50 mV) miss at 1.08 V on the slow and typical
corners, where the OTA's output cannot reach the replica gate with its inputs at the source
node: 26.4 dB and -111 mV at ss, 85 C. They stand in signoff/pending, and the block is not
signed off. The 100 kHz phase-noise figure, a stretch goal of the specification, is printed
as unmet (-83.4 against -85 dBc/Hz) and gates nothing.
