Records
=======

The records are too long for CI, or are only read by people, so they are make targets whose
results are committed in doc/records/. Each file's first line names the target, the script
and the commit that made it. `make plots` draws the datasheet's plots from them with the
gnuplot scripts in doc/plots/.

.. list-table::
   :header-rows: 1
   :widths: 22 30 48

   * - target
     - files
     - contents
   * - make tuning-curves
     - tuning_tt.txt, tuning_ss_cold.txt, tuning_ss_hot.txt, tuning_ff_cold.txt
     - the model bench at each corner, then the fitted model of that corner run at every code in both modes from Vtune 0.15 to 1.05 V in 50 mV steps
   * - make pn-offsets
     - pn_ln_tt.txt, pn_lp_tt.txt
     - the phase-noise estimate at typical from 10 kHz to 10 MHz, by term, at the Vtune that is worst at 1 MHz
   * - make startup-record
     - startup_ln_tt.txt, startup_lp_tt.txt
     - the output's peak-to-peak value of every fourth cycle after enable at typical, code 7, at both Vtune ends

Outcome of the last runs
------------------------

The model bench met its row at every corner in the tuning-curve runs, with worst errors at
Vtune 0.6 V of 0.40% at typical, 0.56% at ss_cold, 0.52% at ss_hot and 0.79% at ff_cold. The
first ff_cold run, before the benches moved to reltol 1e-4, failed: the varactor gates drifted
by 1.10 mV in its record, which the design notes trace to the simulator's tolerance.

The phase-noise runs gave -111.7 dBc/Hz in low-noise mode and -114.1 dBc/Hz in low-power mode
at 1 MHz, the same as the sign-off run. At 100 kHz the low-noise estimate is -83.6 dBc/Hz, and
the specification's stretch figure of -85 dBc/Hz is not met. Below about 300 kHz the
core-current term, which rises at 30 dB a decade or more, is larger than the tank term.

The start-up runs gave 220 ns in low-noise mode and 130 ns in low-power mode to 90% of the
final amplitude at typical. In low-noise mode the amplitude peaks 1.5% above its final value at
257 ns, falls 8% below it within 5 ns as the tail gates step, and settles within 1% by 300 ns.

Records of earlier work are doc/mode_changes.rst (make mode-changes) and doc/crossings.rst
(make crossings).
